CTLE boost over every setting, with hand figures at the top setting

VDD vdd 0 {vdd}

* reference current and bias
* The bias and slicer files are read here for signoff/ctle.toml, where they are not cells.
* Where they are cells, signoff drops these copies and simulates its own.
.include spice/bias.sp
IREF vdd iref 50u
XBIAS iref vcm ib1 ib2 ib_pid ib_pie ib_clkin vdd 0 bias

* stand in for the bias inputs of the clock blocks
XLPID ib_pid ib_pid 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPIE ib_pie ib_pie 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLCLK ib_clkin ib_clkin 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* differential source at vcm behind 50 ohm a side
VSIGP sigp vcm dc 0 ac 0.5
VSIGN sign vcm dc 0 ac -0.5
RSIGP sigp inp 50
RSIGN sign inn 50

* equaliser under test
.include spice/ctle.sp
XCTLE inp inn outp outn long cal rs1_0 rs1_1 cs1_0 cs1_1 cs1_2 cs1_3 rs2_0 rs2_1 cs2_0 cs2_1 cs2_2 cs2_3 ib1 ib2 vdd 0 ctle

* static control levels, set per row below
VLONG long 0 0
VCAL cal 0 0
VRS10 rs1_0 0 0
VRS11 rs1_1 0 0
VCS10 cs1_0 0 0
VCS11 cs1_1 0 0
VCS12 cs1_2 0 0
VCS13 cs1_3 0 0
VRS20 rs2_0 0 0
VRS21 rs2_1 0 0
VCS20 cs2_0 0 0
VCS21 cs2_1 0 0
VCS22 cs2_2 0 0
VCS23 cs2_3 0 0

* four slicers as the load, clock held low through 50 ohm
.include spice/slicer.sp
VCLK clksrc 0 0
RCLK clksrc clk 50
XSD0 outp outn clk qd0 qbd0 0 0 0 0 0 0 vdd 0 slicer
XSD1 outp outn clk qd1 qbd1 0 0 0 0 0 0 vdd 0 slicer
XSE0 outp outn clk qe0 qbe0 0 0 0 0 0 0 vdd 0 slicer
XSE1 outp outn clk qe1 qbe1 0 0 0 0 0 0 vdd 0 slicer

* component replicas for the hand figures
* Each is biased or driven on its own, so its value at this corner is read without device probes.
IRD 0 rdtest 1m
XRDTEST rdtest 0 0 sky130_fd_pr__res_high_po w=2.85 l=3
IRS 0 rstest 1m
XRSTEST rstest 0 0 sky130_fd_pr__res_high_po w=5.73 l=9.3
VCSTEST cstest 0 dc 0 ac 1
XCST0 cstest 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCST1 cstest 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCST2 cstest 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCST3 cstest 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* input device replicas, moved onto each pair's operating point
VG1 g1 0 dc 1 ac 1
VS1 s1 0 dc 0.3
VD1 d1 0 dc 1.3
XGM1 d1 g1 s1 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
VG2 g2 0 dc 1 ac 1
VS2 s2 0 dc 0.3
VD2 d2 0 dc 1.3
XGM2 d2 g2 s2 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

.control
set num_threads=1

* load the boost table, one entry per setting
* The vectors are generated from spice/ctle_map.csv by make gen. The path is taken
* from the project root, which is also where signoff looks for it.
setplot const
.include build/gen/ctle_map.inc
let boost_min = 1e3
let boost_max = -1e3
let boost_last = -1e3
let order_faults = 0
let dc_at_min = 0
let dc_at_max = 0
let supply = 0
let vg1 = 0
let vs1 = 0
let vd1 = 0
let vg2 = 0
let vs2 = 0
let vd2 = 0
let rd = 0
let rs = 0

* read the supply
op
let const.supply = v(vdd)
destroy all

* sweep every setting
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level = const.supply * const.tab_long[$b]
  alter vlong dc = $&level
  let code = const.tab_rs1[$b]
  let level = const.supply * (code % 2)
  alter vrs10 dc = $&level
  let level = const.supply * floor(code / 2)
  alter vrs11 dc = $&level
  let code = const.tab_rs2[$b]
  let level = const.supply * (code % 2)
  alter vrs20 dc = $&level
  let level = const.supply * floor(code / 2)
  alter vrs21 dc = $&level
  let code = const.tab_cs1[$b]
  let level = const.supply * (code % 2)
  alter vcs10 dc = $&level
  let level = const.supply * (floor(code / 2) % 2)
  alter vcs11 dc = $&level
  let level = const.supply * (floor(code / 4) % 2)
  alter vcs12 dc = $&level
  let level = const.supply * floor(code / 8)
  alter vcs13 dc = $&level
  let code = const.tab_cs2[$b]
  let level = const.supply * (code % 2)
  alter vcs20 dc = $&level
  let level = const.supply * (floor(code / 2) % 2)
  alter vcs21 dc = $&level
  let level = const.supply * (floor(code / 4) % 2)
  alter vcs22 dc = $&level
  let level = const.supply * floor(code / 8)
  alter vcs23 dc = $&level
  ac dec 20 1e6 1e10
  let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  meas ac gain_dc find gain at=1e6
  meas ac gain_nyq find gain at=1e9
  let boost = gain_nyq - gain_dc
  echo "setting $b: dc gain $&gain_dc dB, boost $&boost dB"
  if boost < const.boost_min
    let const.boost_min = boost
    let const.dc_at_min = gain_dc
  end
  if boost > const.boost_max
    let const.boost_max = boost
    let const.dc_at_max = gain_dc
  end
  if boost < const.boost_last + 0.1
    let const.order_faults = const.order_faults + 1
  end
  let const.boost_last = boost
  destroy all
end

* bank figures over all settings
echo "boost_low_bank_db = $&const.boost_min"
echo "boost_high_bank_db = $&const.boost_max"
echo "dc_gain_low_db = $&const.dc_at_min"
echo "dc_gain_high_db = $&const.dc_at_max"
echo "boost_order_faults = $&const.order_faults"

* The loop leaves the last row applied, which is the top setting whenever
* boost_order_faults is 0.
op
let const.vg1 = v(inp)
let const.vs1 = v(xctle.xs1.srcp)
let const.vd1 = v(xctle.mid_n)
let const.vg2 = v(xctle.mid_p)
let const.vs2 = v(xctle.xs2.srcp)
let const.vd2 = v(outn)
let const.rd = v(rdtest) / 1e-3
let const.rs = v(rstest) / 1e-3
destroy all
alter vg1 dc = $&const.vg1
alter vs1 dc = $&const.vs1
alter vd1 dc = $&const.vd1
alter vg2 dc = $&const.vg2
alter vs2 dc = $&const.vs2
alter vd2 dc = $&const.vd2

* measure each stage on its own
ac dec 20 1e6 1e10
let stage1 = db((v(xctle.mid_p) - v(xctle.mid_n)) / (v(inp) - v(inn)))
let stage2 = db((v(outp) - v(outn)) / (v(xctle.mid_p) - v(xctle.mid_n)))
let total = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac total_peak max total
meas ac freq_peak when total=total_peak-0.01 rise=1
let peak_ghz_high = freq_peak / 1e9
echo "peak_ghz_high = $&peak_ghz_high"
meas ac s1_dc find stage1 at=1e6
meas ac s1_nyq find stage1 at=1e9
meas ac s1_top max stage1
meas ac s2_dc find stage2 at=1e6
meas ac s2_nyq find stage2 at=1e9
meas ac s2_top max stage2
meas ac gm1 find i(vd1) at=1e6
meas ac gm2 find i(vd2) at=1e6
let ics_mag = mag(i(vcstest))
meas ac ics find ics_mag at=1e6
let s1_boost_ac_db = s1_nyq - s1_dc
let s2_boost_ac_db = s2_nyq - s2_dc
let s1_peaking_ac_db = s1_top - s1_dc
let s2_peaking_ac_db = s2_top - s2_dc

* hand figures from the stage equation
* Cs is both mirrored halves of every bit, so twice the replica bank.
let cs = 2 * abs(ics) / (2 * pi * 1e6)
let gm1 = abs(gm1)
let gm2 = abs(gm2)
let rd = const.rd
let rs = const.rs
let zero = 1 / (2 * pi * rs * cs)
let p1a = (1 + gm1 * rs / 2) * zero
let p1b = (1 + gm2 * rs / 2) * zero
* output node estimates, gate loads from build/tables (cgg per um)
* stage 1: next pair gate 37f, own drain and overlap 30f, open bypass 20f, wire 10f
* stage 2: four slicer inputs 55f, own drain and overlap 30f, open bypass 20f, wire 10f
* Of each wire share, 5f lies inside ctle_stage. The extraction replaces that part
* in benches/ctle_post.py.
let cp1 = 97e-15
let cp2 = 115e-15
let wire_in_stage = 5e-15
let p2a = 1 / (2 * pi * rd * cp1)
let p2b = 1 / (2 * pi * rd * cp2)
let s1_zero_hand_mhz = zero / 1e6
let s1_pole1_hand_mhz = p1a / 1e6
let s1_pole2_hand_ghz = p2a / 1e9
let s1_peaking_hand_db = db(1 + gm1 * rs / 2)
let s2_zero_hand_mhz = zero / 1e6
let s2_pole1_hand_mhz = p1b / 1e6
let s2_pole2_hand_ghz = p2b / 1e9
let s2_peaking_hand_db = db(1 + gm2 * rs / 2)
let f = 1e9
let s1_boost_hand_db = db(sqrt(1 + (f / zero)^2) / sqrt(1 + (f / p1a)^2) / sqrt(1 + (f / p2a)^2))
let s2_boost_hand_db = db(sqrt(1 + (f / zero)^2) / sqrt(1 + (f / p1b)^2) / sqrt(1 + (f / p2b)^2))
let gm1_ms = gm1 * 1e3
let gm2_ms = gm2 * 1e3
echo "gm1_ms = $&gm1_ms"
echo "gm2_ms = $&gm2_ms"
echo "rd_ohm = $&rd"
echo "rs_ohm = $&rs"
let cs_pf = cs * 1e12
echo "cs_pf = $&cs_pf"
let cp1_hand_ff = cp1 * 1e15
let cp2_hand_ff = cp2 * 1e15
let stage_wire_estimate_ff = wire_in_stage * 1e15
echo "cp1_hand_ff = $&cp1_hand_ff"
echo "cp2_hand_ff = $&cp2_hand_ff"
echo "stage_wire_estimate_ff = $&stage_wire_estimate_ff"
echo "s1_zero_hand_mhz = $&s1_zero_hand_mhz"
echo "s1_pole1_hand_mhz = $&s1_pole1_hand_mhz"
echo "s1_pole2_hand_ghz = $&s1_pole2_hand_ghz"
echo "s1_peaking_hand_db = $&s1_peaking_hand_db"
echo "s1_boost_hand_db = $&s1_boost_hand_db"
echo "s1_peaking_ac_db = $&s1_peaking_ac_db"
echo "s1_boost_ac_db = $&s1_boost_ac_db"
echo "s2_zero_hand_mhz = $&s2_zero_hand_mhz"
echo "s2_pole1_hand_mhz = $&s2_pole1_hand_mhz"
echo "s2_pole2_hand_ghz = $&s2_pole2_hand_ghz"
echo "s2_peaking_hand_db = $&s2_peaking_hand_db"
echo "s2_boost_hand_db = $&s2_boost_hand_db"
echo "s2_peaking_ac_db = $&s2_peaking_ac_db"
echo "s2_boost_ac_db = $&s2_boost_ac_db"
.endc

.end
