majvref supply rejection at 100 Hz
* ------------------------------------------------------------------------------
* psrr.sp   Supply rejection through a 10 ohm source
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Supply with its ac stimulus
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 10
Vreset  reset 0 {vdd}
Rreset  reset rst_n 1k

* Trim code 4, idle test pins, device under test and loads
.include $ROOT/benches/fixture.spice

* The self-biased core also has a zero-current solution, so the operating
* point is steered onto the working one and its current is printed.
.nodeset v(xdut.xcore.a)=0.3 v(xdut.xcore.xbias.x)=0.14 v(xdut.xcore.b)={vdd-0.95}
+ v(vref)=0.59 v(xdut.xcore.xstart.timer)={vdd}

.control
op
let i_core_na = -1e9*i(Vsupply)
print i_core_na

* Path products at the operating point (code 4: base leg and leg 2)
let gm4 = @m.xdut.xcore.xvref.xmp4_0.msky130_fd_pr__pfet_01v8[gm]
+ + @m.xdut.xcore.xvref.xmp4_1.msky130_fd_pr__pfet_01v8[gm]
let gds3 = @m.xdut.xcore.xvref.xmp3_0.msky130_fd_pr__pfet_01v8[gds]
+ + @m.xdut.xcore.xvref.xmp3_1.msky130_fd_pr__pfet_01v8[gds]
+ + @m.xdut.xcore.xvref.xmp3_2.msky130_fd_pr__pfet_01v8[gds]
+ + @m.xdut.xcore.xvref.xmp3_3.msky130_fd_pr__pfet_01v8[gds]
+ + @m.xdut.xcore.xvref.xmt2_0.msky130_fd_pr__pfet_01v8[gds]
+ + @m.xdut.xcore.xvref.xmt2_1.msky130_fd_pr__pfet_01v8[gds]
+ + @m.xdut.xcore.xvref.xmt2_2.msky130_fd_pr__pfet_01v8[gds]
+ + @m.xdut.xcore.xvref.xmt2_3.msky130_fd_pr__pfet_01v8[gds]
let gmp2 = @m.xdut.xcore.xbias.xmp2_0.msky130_fd_pr__pfet_01v8[gm]
+ + @m.xdut.xcore.xbias.xmp2_1.msky130_fd_pr__pfet_01v8[gm]
let gdsn2 = @m.xdut.xcore.xbias.xmn2_0.msky130_fd_pr__nfet_01v8_lvt[gds]
+ + @m.xdut.xcore.xbias.xmn2_1.msky130_fd_pr__nfet_01v8_lvt[gds]
+ + @m.xdut.xcore.xbias.xmn2_2.msky130_fd_pr__nfet_01v8_lvt[gds]
+ + @m.xdut.xcore.xbias.xmn2_3.msky130_fd_pr__nfet_01v8_lvt[gds]
+ + @m.xdut.xcore.xbias.xmn2_4.msky130_fd_pr__nfet_01v8_lvt[gds]
+ + @m.xdut.xcore.xbias.xmn2_5.msky130_fd_pr__nfet_01v8_lvt[gds]
+ + @m.xdut.xcore.xbias.xmn2_6.msky130_fd_pr__nfet_01v8_lvt[gds]
+ + @m.xdut.xcore.xbias.xmn2_7.msky130_fd_pr__nfet_01v8_lvt[gds]
+ + @m.xdut.xcore.xbias.xmn2_8.msky130_fd_pr__nfet_01v8_lvt[gds]
+ + @m.xdut.xcore.xbias.xmn2_9.msky130_fd_pr__nfet_01v8_lvt[gds]
let path_mp3 = gm4/gds3
let path_b = (1 + 2*gmp2/gdsn2)/2
let path_mp3_db = db(path_mp3)
let path_b_db = db(path_b)
print path_mp3 path_mp3_db path_b path_b_db

ac dec 10 1 100k
meas ac vref_gain find vdb(vref) at=100
let psrr_db = -vref_gain
print psrr_db
.endc
.end
