* crossing: fast process at high supply and hot, for hand-run decks
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 125
.param vdd=1.26
