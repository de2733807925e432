# band_top, attempt 1

The first corner runs of the tune bench on the schematic (varactor 165 um with 4 x 29.53 um coupling plates, padding 2 x 9.275 um, tail 2.5 and 2.9 mA) gave 2.610 GHz at ss_hot against the row's 2.65 GHz.

Change: varactor to 190 um (38 fingers), coupling capacitor to 5 x 27.9 um (7.8 pF, ten times the varactor's largest capacitance), padding to 2 x 8.6 um.

Run: `signoff sim signoff/devtank.toml tune --corner ss_hot` on the schematic, then at the other four corners.

Figure: 2.667 GHz at ss_hot, met. With the tail later set to 2.2 and 2.6 mA the same run gives 2.702 GHz.
