* devtank VCO top cell
* The leaf blocks (inductor, vco_core, bias, buffer) are supplied with this cell.

.subckt devtank_vco vdd vss en band vtune iref outp outn

xinductor tp tn vdd vss inductor
xcore tp tn vtune vvar band vmid vbn vbc vdd vss vco_core
xbias vdd vss en iref vbn vbc vbuf vvar vmid bias
xbuffer vdd vss tp tn vbuf outp outn buffer

* estimated wire loads, tank lines from the inductor past the core to the buffer
cwiretp tp vss 10f
cwiretn tn vss 10f

* estimated wire loads, bias and tuning lines
cwirevtune vtune vss 20f
cwirevbn vbn vss 15f
cwirevbc vbc vss 15f
cwirevbuf vbuf vss 10f
cwirevvar vvar vss 10f
cwirevmid vmid vss 10f

.ends devtank_vco
