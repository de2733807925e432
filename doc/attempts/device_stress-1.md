# device_stress, attempt 1

With the tail at 2.5 mA (high band) and 2.9 mA (low band), the tune bench on the schematic gave a largest core terminal voltage of 2.128 V at ff_hot and 2.058 V at ff_cold, against the row's 2.0 V. The pair's drain-gate voltage follows the tank amplitude, which reached 2.06 V.

Change: the tail's main leg from 25 to 22 fingers of 10 um (2.2 mA), the low-band leg unchanged (0.4 mA more).

Run: `signoff sim signoff/devtank.toml tune --corner ff_hot`, then the other four corners.

Figure: 1.916 V at ff_hot, the worst corner, met.
