* Lossy switched-capacitor integrator

.subckt integrator sump sumn outp outn vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* amplifier and its bias
xota sumn sump outp outn vcmfb vbp vbnc vdd vss ota
xbias vbp vbnc vdd vss bias
xcmfb outp outn vcm vcmfb vbp p1 p1d p1db p2 p2d p2db vdd vss cmfb

* feedback capacitors, 2 pF each
xfeedp0 sump outp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfeedp1 sump outp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfeedp2 sump outp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfeedp3 sump outp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfeedn0 sumn outn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfeedn1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfeedn2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfeedn3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* damping capacitors
xdamping sump sumn outp outn vrefn vcm p1 p1d p1db p2 p2d p2db vdd vss damping

* estimated wire loads
* Summing nodes: feedback top plates, damping strap and the input-pair gates.
csump sump vss 50f
csumn sumn vss 50f
* Outputs: feedback bottom plates, damping, CMFB and the route to the next stage.
coutp outp vss 100f
coutn outn vss 100f
cvcmfb vcmfb vss 20f

.ends integrator
