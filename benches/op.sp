CTLE operating point and saturation margins

VDD vdd 0 {vdd}

* reference current and bias
IREF vdd iref 50u
XBIAS iref vcm ib1 ib2 ib_pid ib_pie ib_clkin vdd 0 bias

* stand in for the bias inputs of the clock blocks
XLPID ib_pid ib_pid 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPIE ib_pie ib_pie 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLCLK ib_clkin ib_clkin 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* differential level at vcm behind 50 ohm a side
VSIGP sigp vcm dc 0
VSIGN sign vcm dc 0
RSIGP sigp inp 50
RSIGN sign inn 50

* equaliser under test
.include spice/ctle.sp
XCTLE inp inn outp outn long cal rs1_0 rs1_1 cs1_0 cs1_1 cs1_2 cs1_3 rs2_0 rs2_1 cs2_0 cs2_1 cs2_2 cs2_3 ib1 ib2 vdd 0 ctle

* calibration off
VCAL cal 0 0

* top setting of the boost table
VLONG long 0 {vdd}
VRS10 rs1_0 0 0
VRS11 rs1_1 0 0
VCS10 cs1_0 0 {vdd}
VCS11 cs1_1 0 {vdd}
VCS12 cs1_2 0 {vdd}
VCS13 cs1_3 0 {vdd}
VRS20 rs2_0 0 0
VRS21 rs2_1 0 0
VCS20 cs2_0 0 {vdd}
VCS21 cs2_1 0 {vdd}
VCS22 cs2_2 0 {vdd}
VCS23 cs2_3 0 {vdd}

* four slicers as the load, clock held low through 50 ohm
VCLK clksrc 0 0
RCLK clksrc clk 50
XSD0 outp outn clk qd0 qbd0 0 0 0 0 0 0 vdd 0 slicer
XSD1 outp outn clk qd1 qbd1 0 0 0 0 0 0 vdd 0 slicer
XSE0 outp outn clk qe0 qbe0 0 0 0 0 0 0 vdd 0 slicer
XSE1 outp outn clk qe1 qbe1 0 0 0 0 0 0 vdd 0 slicer

* device replicas, moved onto each probed device's terminal voltages
* Stage devices are renumbered in a sign-off run, so vdsat is read from these copies.
VPG1 pg1 0 1
VPS1 ps1 0 0.3
VPD1 pd1 0 1.3
XPAIR1 pd1 pg1 ps1 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
VPG2 pg2 0 1
VPS2 ps2 0 0.3
VPD2 pd2 0 1.3
XPAIR2 pd2 pg2 ps2 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
VTG1 tg1 0 0.7
VTD1 td1 0 0.3
XTAIL1 td1 tg1 0 0 sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9
VTG2 tg2 0 0.7
VTD2 td2 0 0.3
XTAIL2 td2 tg2 0 0 sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9

.control
set num_threads=1

setplot const
let pair_worst = 1e3
let tail_worst = 1e3
let tail_peak_worst = 1e3
let cm1 = 0
let cm2 = 0
let vcm = 0
let vg1 = 0
let vs1 = 0
let vd1 = 0
let vg2 = 0
let vs2 = 0
let vd2 = 0
let tg1 = 0
let tg2 = 0
let ts1 = 0
let ts2 = 0

* quiescent point, then the input peak in both polarities
foreach swing 0 0.2 -0.2
  alter vsigp dc = $swing
  let level = -1 * $swing
  alter vsign dc = $&level
  op
  if $swing = 0
    let const.cm1 = (v(xctle.mid_p) + v(xctle.mid_n)) / 2
    let const.cm2 = (v(outp) + v(outn)) / 2
    let const.vcm = v(vcm)
  end

  * copy the P-side devices' terminals onto the replicas
  let const.vg1 = v(inp)
  let const.vs1 = v(xctle.xs1.srcp)
  let const.vd1 = v(xctle.mid_n)
  let const.vg2 = v(xctle.mid_p)
  let const.vs2 = v(xctle.xs2.srcp)
  let const.vd2 = v(outn)
  let const.tg1 = v(xctle.xs1.tgate)
  let const.tg2 = v(xctle.xs2.tgate)
  destroy all
  alter vpg1 dc = $&const.vg1
  alter vps1 dc = $&const.vs1
  alter vpd1 dc = $&const.vd1
  alter vpg2 dc = $&const.vg2
  alter vps2 dc = $&const.vs2
  alter vpd2 dc = $&const.vd2
  alter vtg1 dc = $&const.tg1
  alter vtd1 dc = $&const.vs1
  alter vtg2 dc = $&const.tg2
  alter vtd2 dc = $&const.vs2
  op

  * margins in mV
  let pair1 = 1e3 * (const.vd1 - const.vs1 - @m.xpair1.msky130_fd_pr__nfet_01v8[vdsat])
  let pair2 = 1e3 * (const.vd2 - const.vs2 - @m.xpair2.msky130_fd_pr__nfet_01v8[vdsat])
  let tail1 = 1e3 * (const.vs1 - @m.xtail1.msky130_fd_pr__nfet_01v8[vdsat])
  let tail2 = 1e3 * (const.vs2 - @m.xtail2.msky130_fd_pr__nfet_01v8[vdsat])
  echo "input $swing V: pair margins $&pair1 $&pair2 mV, tail margins $&tail1 $&tail2 mV"
  if $swing = 0
    let const.tail_worst = min(tail1, tail2)
  else
    let const.pair_worst = min(const.pair_worst, min(pair1, pair2))
    let const.tail_peak_worst = min(const.tail_peak_worst, min(tail1, tail2))
  end
  destroy all
end

echo "cm_out1_v = $&const.cm1"
echo "cm_out2_v = $&const.cm2"
echo "vcm_v = $&const.vcm"
echo "pair_margin_mv = $&const.pair_worst"
echo "tail_margin_mv = $&const.tail_worst"
echo "tail_margin_peak_mv = $&const.tail_peak_worst"
.endc

.end
