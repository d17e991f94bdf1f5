* loopcap: loop filter capacitor
.subckt loopcap vctrl vss
XC1 vctrl vss cap_cmim w=52u l=52u
.ends loopcap
