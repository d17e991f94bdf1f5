* loopcap: loop filter capacitor
.subckt loopcap vctrl vss
XC1 vctrl vss cap_cmim w=52u l=52u $ 4.06 pF at 1.5 fF/um2, sets loop gain with I_cp and K_DL
.ends loopcap
