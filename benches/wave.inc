* wave.txt: the vectors tools/am_measure.py reads
let ivdda = -vdda#branch
let ivddl = -vddl#branch
let iout0 = vout0#branch
let iout1 = vout1#branch
let iout2 = vout2#branch
let iout3 = vout3#branch
let vg = v(xtop.vg)
let vc = v(xtop.vc)
let vgate0 = v(xtop.xarray.g0)
let selt0 = v(xtop.selt0)
let selt4 = v(xtop.selt4)
let selt8 = v(xtop.selt8)
let selt12 = v(xtop.selt12)
let vsh = v(xtop.vsh)
let selb0 = v(xtop.selb0)
let selb1 = v(xtop.selb1)
let selb2 = v(xtop.selb2)
let selb3 = v(xtop.selb3)
let selb4 = v(xtop.selb4)
let selb5 = v(xtop.selb5)
let selb6 = v(xtop.selb6)
let selb7 = v(xtop.selb7)
let selb8 = v(xtop.selb8)
let selb9 = v(xtop.selb9)
let selb10 = v(xtop.selb10)
let selb11 = v(xtop.selb11)
let selb12 = v(xtop.selb12)
let selb13 = v(xtop.selb13)
let selb14 = v(xtop.selb14)
let selb15 = v(xtop.selb15)
set wr_singlescale
set wr_vecnames
wrdata wave.txt clk vdda ivdda ivddl iout0 iout1 iout2 iout3 vg vc vgate0 vsh selt0 selt4 selt8 selt12 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
