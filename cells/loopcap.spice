* loopcap: loop filter capacitor
.subckt loopcap vctrl vss
XC1 vctrl vss cap_cmim w=52u l=52u $ about 4 pF; the stage nodes are mostly cap_cmim too, so the loop gain keeps its centre over the corners
.ends loopcap
