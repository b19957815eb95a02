* Switched-capacitor common-mode feedback

.subckt cmfb outp outn vcm vcmfb vbcm p1 p1d p1db p2 p2d p2db vdd vss

* sense capacitors
xsensep vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsensen vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* refresh capacitors
xrefreshp topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xrefreshn topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* refresh to vcm and vbcm in phi2
* The output-side switches pass mid-supply levels, so they are bootstrapped.
xvcmp vcm botp p2d p2db vdd vss boot_switch
xvcmn vcm botn p2d p2db vdd vss boot_switch
xvbcmp topp p2 vbcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for small charge injection
xvbcmn topn p2 vbcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for small charge injection

* share with the sense capacitors in phi1
xoutp outp botp p1d p1db vdd vss boot_switch
xoutn outn botn p1d p1db vdd vss boot_switch
xsharep topp p1 vcmfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for small charge injection
xsharen topn p1 vcmfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for small charge injection

.ends cmfb
