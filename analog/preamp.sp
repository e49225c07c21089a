.subckt preamp inp inn outp outn nbias vdd vss

* input pair
* 24/0.5 keeps the tail above 0.15 V on the lowest tap at ss and -40 C, where 8/0.5 leaves 0.11 V
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* tail, eight reference units
* n repeated units are one instance with m=n and mult=n, so the kit divides the threshold draw by sqrt(n)
xt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fixed load on outp
* 53 units with the 35.5 of a mid-code bank set a step of about 1.1 % of the load
xsp sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=44.52 l=0.15 ad=12.911 as=12.911 pd=89.62 ps=89.62
xlp outp outp sp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 m=53 mult=53 ad=0.174 as=0.174 pd=1.78 ps=1.78

* fixed load on outn
xsn sn vss vdd vdd sky130_fd_pr__pfet_01v8 w=44.52 l=0.15 ad=12.911 as=12.911 pd=89.62 ps=89.62
xln outn outn sn vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 m=53 mult=53 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends preamp
