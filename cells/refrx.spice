* reference receiver
.subckt refrx in out vdd vss

* input inverter
XMP1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u    $ fanout 3 into the driver
XMN1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u    $ 2:1 puts the trip point near vdd/2

* output driver
XMP2 out mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u    $ fanout 3 into about 80 fF of ref_clk load
XMN2 out mid vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u    $ matched to the pull-up

.ends refrx
