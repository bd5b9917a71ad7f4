"""Model parameters from block simulations at one corner"""
