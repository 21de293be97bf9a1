# Sizes of the stand-in VCO: the spiral block is a copy of build/sizes.tcl made by
# hopcoil spiral -freq 2.4e9 -inductance 4e-9 -max-side 250 (genetic, seed 1), and the vco block holds the benches' settings
# The sweep reaches 5.5 GHz here, since band 0 of the stand-in resonates near 5.0 GHz
set spiral(L1) 233.41
set spiral(L2) 247.99
set spiral(N) 3
set spiral(Z) 15
set spiral(area) 57883.3459
set spiral(body_length) 2706.03
set spiral(crossings) 3
set spiral(freq) 2400000000
set spiral(inner_x) 178.525
set spiral(inner_y) 54.885
set spiral(length) 2720.34
set spiral(ls_nh) 3.92002
set spiral(q) 5.23157
set spiral(r_tank_ohm) 309.251
set spiral(rp_ohm) 1265.01
set spiral(rs_ohm) 7.40208
set spiral(s) 1.6
set spiral(target_nh) 4
set spiral(w) 14.31
set vco(f_max_hz) 5.5e9
set vco(f_min_hz) 2.0e9
set vco(k) 0.01
set vco(vtune_cal) 1.3
set vco(vtune_high) 1.8
set vco(vtune_low) 0.9
# end of sizes
