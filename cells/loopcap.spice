* loopcap: loop filter capacitor
.subckt loopcap vctrl vss
* Thick-oxide PMOS with its n-well on vctrl and gate, source and drain on vss. The surface stays depleted
* over the whole vctrl range, so C falls about 8 % from v_lo to v_hi. It moves +-1 % over the corners,
* where cap_cmim moves +-10 % the wrong way for the loop gain (up at slow, down at fast).
XC1 vss vss vss vctrl sg13_hv_pmos w=20u l=59u ng=1 ad=5.8p as=5.8p pd=40.58u ps=40.58u $ 1.8 pF; 2360 um2 in all balances the smallest bandwidth (slow and fast, top of band 3) against the largest (fast, bottom of band 1)
XC2 vss vss vss vctrl sg13_hv_pmos w=20u l=59u ng=1 ad=5.8p as=5.8p pd=40.58u ps=40.58u $ copy of XC1; long and narrow, because the reverse-biased drains set the leakage (about 0.1 nA at slow for both)
.ends loopcap
