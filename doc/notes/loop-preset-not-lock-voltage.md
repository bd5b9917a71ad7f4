# Loop bench: the preset was not a lock voltage

**Run.** The sign-off run of the first landing's loop bench at tt, slow and fast. The
closed loop ended 17-25 mV above its preset at every corner (tt 0.559 to 0.581 V, slow
0.496 to 0.512 V, fast 0.702 to 0.728 V), and its error was still falling by ~0.1 ps a
cycle at cycle 61.

**Cause.** The preset passes read the oscillator 4-8 ns after it started, before the
varactor wells (12.5 kOhm with ~1.1 pF, ~14 ns), the tail's bias and vctrl itself had
settled. Vctrl is held by the filter alone, and the varactor gate network's charge moves
it by ~14 mV in the first nanosecond, which relaxes over ~30 ns. The pfd was released
~7 ns after the start. The run was a phase step plus a frequency step of ~0.1 %, and the
slow tail at cycle 61 was that frequency error being integrated out.

**Fix.** The bench now presets the band search's code and the control voltage from
tank-only tuning runs, lets the whole loop run free for 60 ns with the pfd in reset,
measures the oscillator's settled period over 64 tank cycles, gives the reference source
32 of those periods (244.57 MHz at tt, inside 240-250 MHz) and places its edge 100 ps
before a coming fb edge, then releases the pfd. The start is the specified phase step
with a residual frequency error of -35 ppm at tt, which the model is given. The bench
prints the final control voltage's distance from the preset (vctrl_shift_mv, 0.8 mV at
tt) and the residual error (freq_err_ppm).
