* lna: pseudo-differential common-source pair with divider loads
.subckt lna inp inn outp outn ibias vbias vcm_lna vdd vss

* ibias times eight, nfet 1:2 then pfet 2:8
* The replica is eight fingers fed with 400 uA because the mismatch of a single finger at
* 50 uA moves the shared node by about 80 mV (sigma). L of 2 and 1 keeps both mirrors within
* 4% at the slow corner, where the nfet output sits at 0.34 V.
xnd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnm1 pdiode ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnm2 pdiode ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd1 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpd2 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpm1 vbias pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpm2 vbias pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpm3 vbias pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpm4 vbias pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpm5 vbias pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpm6 vbias pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpm7 vbias pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpm8 vbias pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* replica diode, eight pair fingers, 1:8.75 to each side
xrep1 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.5 as=0.5 pd=4 ps=4
xrep2 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.5 as=0.5 pd=4 ps=4
xrep3 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.5 as=0.5 pd=4 ps=4
xrep4 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.5 as=0.5 pd=4 ps=4
xrep5 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.5 as=0.5 pd=4 ps=4
xrep6 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.5 as=0.5 pd=4 ps=4
xrep7 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.5 as=0.5 pd=4 ps=4
xrep8 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.5 as=0.5 pd=4 ps=4

* gate feeds, 20 kohm
xrgp vbias inp vss sky130_fd_pr__res_high_po w=0.35 l=19.6
xrgn vbias inn vss sky130_fd_pr__res_high_po w=0.35 l=19.6

* pair, 70 fingers of 1.71 um a side, 3 mA a side at typical
* Every finger is the replica finger. With 10 um fingers against a narrow replica the current
* ratio moved from 57 to 82 over the corners (narrow-width effect).
* L = 0.18 halves gds against 0.15 (ro about 1 kohm) for 25% more Cgs.
* Fingers share diffusions in layout, so junction areas are the folded ones.
* Seven groups of ten fingers a side. mult scales the mismatch draw to the
* group, so the side carries the spread of 70 fingers.
xmp1 outp inp vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.25 as=0.25 pd=2 ps=2 m=10 mult=10
xmp2 outp inp vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.25 as=0.25 pd=2 ps=2 m=10 mult=10
xmp3 outp inp vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.25 as=0.25 pd=2 ps=2 m=10 mult=10
xmp4 outp inp vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.25 as=0.25 pd=2 ps=2 m=10 mult=10
xmp5 outp inp vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.25 as=0.25 pd=2 ps=2 m=10 mult=10
xmp6 outp inp vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.25 as=0.25 pd=2 ps=2 m=10 mult=10
xmp7 outp inp vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.25 as=0.25 pd=2 ps=2 m=10 mult=10
xmn1 outn inn vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.25 as=0.25 pd=2 ps=2 m=10 mult=10
xmn2 outn inn vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.25 as=0.25 pd=2 ps=2 m=10 mult=10
xmn3 outn inn vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.25 as=0.25 pd=2 ps=2 m=10 mult=10
xmn4 outn inn vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.25 as=0.25 pd=2 ps=2 m=10 mult=10
xmn5 outn inn vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.25 as=0.25 pd=2 ps=2 m=10 mult=10
xmn6 outn inn vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.25 as=0.25 pd=2 ps=2 m=10 mult=10
xmn7 outn inn vss vss sky130_fd_pr__nfet_01v8 w=1.71 l=0.18 ad=0.25 as=0.25 pd=2 ps=2 m=10 mult=10


* neutralisation, about 14 fF each
* Cgd is 0.25 fF/um (gate charge against drain voltage), not Cdg, which is twice that. Any
* excess over Cgd makes the input conductance negative above the output pole. The drawn
* core adds about 5 fF more from each output to the opposite input than to its own, and
* the MIM's high corner adds 20%, so the capacitors are about half of Cgd.
xcnp outp inn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcnn outn inp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* load dividers, 356 ohm up and 1.9 kohm down, 300 ohm a side
* ro of the pair already loads the node by about 1 kohm, so 300 ohm gives 230 ohm in all.
* The upper resistor is two in parallel to halve its share of the output offset.
xrup1 outp vdd vss sky130_fd_pr__res_high_po w=5.73 l=11.55
xrup2 outp vdd vss sky130_fd_pr__res_high_po w=5.73 l=11.55
xrdp outp vss vss sky130_fd_pr__res_high_po w=1.41 l=7.18
xrun1 outn vdd vss sky130_fd_pr__res_high_po w=5.73 l=11.55
xrun2 outn vdd vss sky130_fd_pr__res_high_po w=5.73 l=11.55
xrdn outn vss vss sky130_fd_pr__res_high_po w=1.41 l=7.18

* output common-mode tap, 40 kohm a side
xrcp outp vcm_lna vss sky130_fd_pr__res_high_po w=0.35 l=40
xrcn outn vcm_lna vss sky130_fd_pr__res_high_po w=0.35 l=40
.ends lna
