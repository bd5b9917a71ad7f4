# vco_core: the fixed MIM's share fell under 55 % at fast with the extracted bank

**Run.** `signoff sim signoff/coquel.toml vco --corner fast` with the bank's layout named in
the main configuration (extracted bank, fixed MIM 12.56 um a side).

**What it showed.** mim_fraction_pct came to 54.95 % against the 55 % row (55.77 % on the
schematic bank in the last CI run). Range, overlap and swing stayed met.

**Cause.** The extracted bank holds more capacitance than its schematic did with its two
4 fF wire estimates: 128.5 fF of wiring in all, 4.3 fF from each rail to each bit's
switch nodes beside the cmim, and 9.6 fF across the off switch of bit 3 (bank bench:
60.5 fF against 36.0 fF at code 0 at tt). None of it is fixed MIM, and at fast the
varactor and junctions weigh most, so the fixed share lost 0.8 point.

**Fix.** The fixed MIM pair goes from 12.56 um to 12.95 um a side (+6 %). The share is
56.7 % at fast and 62.1 % at slow, with range 7.31-8.68 GHz at fast and 6.78-8.15 GHz at
slow, overlap 184 % and 126 %, and swing 1.20 V and 0.49 V (same command at each corner,
extracted bank). The held-code drift at fast keeps a 0.303 step margin
(`signoff sim signoff/coquel.toml vco_drift --corner fast`).
