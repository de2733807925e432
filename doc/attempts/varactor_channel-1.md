# Varactor channel loss, attempt 1

This is a proposal, not a change of the design. The study `make nqs` (build/nqs/study.log, tt and ff_cold) shows the 190/0.5 um varactors, with trnqsmod = 1, reading Kvco near 0.8 V of about 797 MHz/V in the high band against the 600 MHz/V row, and taking up to 19% off the tank amplitude. The quasi-static sign-off runs read 513 MHz/V at worst.

Change proposed: shorten the varactor's channel from 0.5 to 0.25 um, about 430 um wide for the same capacitance swing (single-device runs of the study at tt). The channel's time constant scales with the square of its length, and its Q at 0.8 V and 2.5 GHz rises from 5.4 to 20 (tt) and from 5.6 to 24 (ff_cold). The loss and the lag of the channel charge then fall about fourfold.

Cost: the shorter device adds about 76 fF of differential fixed capacitance. With the fixed MIM trimmed by the same amount, each band's tuning range falls by 6.3 to 6.8% at tt and 7.8 to 8.3% at ff_cold (the study's estimate). That takes about all of the band edges' margin, so the varactor would have to grow further and the band table be redone. L = 0.15 um removes the loss but costs 13 to 16% of the range.

Run: `make nqs`, 6 min 45 s on 2 cores. Not run: the tune bench with a shorter varactor, the ss corners, and phase noise or start-up with the switch on.

Figure: none yet for the changed varactor. The row it bears on (kvco) is met on the quasi-static model.
