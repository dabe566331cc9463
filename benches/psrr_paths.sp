majvref supply rejection paths at the operating point
* ------------------------------------------------------------------------------
* psrr_paths.sp   Rejection path products, schematic only
* ------------------------------------------------------------------------------
* Run by make psrr-paths, which puts the kit's corner, the temperature and the
* supply ahead of this deck. Device probes exist only in the schematic, so
* this deck never runs on an extracted core.

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 10
Vreset  reset_level 0 {vdd}
Rclk  test_clk  0 1k
Rdata test_data 0 1k
.include $ROOT/benches/fixture.spice

.nodeset v(xdut.xcore.a)=0.3 v(xdut.xcore.b)={vdd-0.95} v(vref)=0.59
+ v(xdut.xcore.timer)={vdd}
.option itl1=2000

.control
op
let i_core_na = -1e9*i(Vsupply)
print v(vref) i_core_na

* Path products at the default code (base leg, legs 1 and 2)
* MP4 and MN2 are 34 and 40 equal fingers, each read from its first
let gm4 = 34*@m.xdut.xcore.xvref.xmp4_0.msky130_fd_pr__pfet_01v8[gm]
let gds3 = @m.xdut.xcore.xvref.xmp3_0.msky130_fd_pr__pfet_01v8[gds]
+ + @m.xdut.xcore.xvref.xmp3_1.msky130_fd_pr__pfet_01v8[gds]
+ + @m.xdut.xcore.xvref.xmp3_2.msky130_fd_pr__pfet_01v8[gds]
+ + @m.xdut.xcore.xvref.xmp3_3.msky130_fd_pr__pfet_01v8[gds]
+ + @m.xdut.xcore.xvref.xmt1_0.msky130_fd_pr__pfet_01v8[gds]
+ + @m.xdut.xcore.xvref.xmt2_0.msky130_fd_pr__pfet_01v8[gds]
+ + @m.xdut.xcore.xvref.xmt2_1.msky130_fd_pr__pfet_01v8[gds]
let gmp2 = @m.xdut.xcore.xbias.xmp2_0.msky130_fd_pr__pfet_01v8[gm]
+ + @m.xdut.xcore.xbias.xmp2_1.msky130_fd_pr__pfet_01v8[gm]
let gdsn2 = 40*@m.xdut.xcore.xbias.xmn2_0.msky130_fd_pr__nfet_01v8_lvt[gds]

* The cascode divides MN2's output conductance by its own gain.
let gmc = @m.xdut.xcore.xbias.xmnc.msky130_fd_pr__nfet_03v3_nvt[gm]
let gdsc = @m.xdut.xcore.xbias.xmnc.msky130_fd_pr__nfet_03v3_nvt[gds]
let gds_b = gdsn2*gdsc/(gmc + gdsc)
let path_mp3 = gm4/gds3
let path_b = (1 + 2*gmp2/gds_b)/2
let path_mp3_db = db(path_mp3)
let path_b_db = db(path_b)
print path_mp3 path_mp3_db path_b path_b_db

ac dec 10 1 100k
meas ac vref_gain find vdb(vref) at=100
let psrr_db = -vref_gain
print psrr_db
.endc
.end
