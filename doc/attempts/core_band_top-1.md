# core_band_top, attempt 1

The first run of `signoff run signoff/vco_core.toml` (fixed plates 2 x 8.6 um) gave 2.523 GHz at ss_hot and missed the row's 2.65 GHz at three corners (five values from 2.523 to 2.702 GHz).

Change: the fixed plates of tank_cap from 8.6 to 7.4 um, as in the second attempt at band_top, and the vtune bypass widened to 18 pF.

Run: `signoff run signoff/vco_core.toml`.

Figure: 2.702 GHz at ss_hot, met at the five corners (2.702 to 2.866 GHz).
