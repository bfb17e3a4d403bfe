Slicer resolution time at 20 mV

* supply the blocks and the reference current
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 50u
Xbias iref vcm ib_ctle vss vss vss vss vdd vss bias

* drive the CTLE stage around vcm through 50 ohm
* The input changes sign at every falling clock edge, so each decision
* overturns the one before it. vid is trimmed below for 20 mV at the slicer.
.param vid = 0.02
Vstimp stimp vcm pwl(0 {vid/2} 1n {vid/2} 1.02n {-vid/2} 2n {-vid/2} 2.02n {vid/2} 3n {vid/2} 3.02n {-vid/2})
Vstimn stimn vcm pwl(0 {-vid/2} 1n {-vid/2} 1.02n {vid/2} 2n {vid/2} 2.02n {-vid/2} 3n {-vid/2} 3.02n {vid/2})
Rstimp stimp ctlep 50
Rstimn stimn ctlen 50
Xctle ctlep ctlen inp inn vdd vss vss vss vss vss vss ib_ctle vdd vss ctle_stage

* clock the slicer through 50 ohm with 20 ps edges
Vclk clocksource 0 pulse(0 {vdd} 0.49n 20p 20p 480p 1n)
Rclk clocksource clk 50

* keep the device under test on its own supply branch
Vsense vdd vdd_dut 0
Xdut inp inn clk q qb vss vss vss vss vss vss vdd_dut vss slicer

* load the CTLE stage with the other three slicers, held in precharge
* Their clocks are held low so that their kickback does not blur the 20 mV
* that the device under test sees.
Xdata1 inp inn vss q1 qb1 vss vss vss vss vss vss vdd vss slicer
Xedge0 inp inn vss qe0 qbe0 vss vss vss vss vss vss vdd vss slicer
Xedge1 inp inn vss qe1 qbe1 vss vss vss vss vss vss vdd vss slicer

* load q with the demultiplexer, clocks held low
* wire estimate
Cwire q vss 3f
Xdemux q vss vss vss vss vss word_0 word_1 word_2 word_3 vdd vss demux

.control
set num_threads=1

* trim vid for 20 mV at the slicer pins
op
let drive = v(ctlep) - v(ctlen)
let pins = v(inp) - v(inn)
let trimmed = drive * 0.02 / pins
echo "ctle stage gives $&pins V for $&drive V in"
alterparam vid = $&trimmed
reset

tran 1p 4n
let half = v(vdd)[0] / 2
let minus_half = -half

* check the input just before the third (+) and fourth (-) decisions
let pin_difference = (v(inp) - v(inn)) * 1000
meas tran input_pos_mv find pin_difference at=2.48n
meas tran input_neg_mv find pin_difference at=3.48n

* time the StrongARM outputs parting by vdd/2
let split = v(xdut.outp) - v(xdut.outn)
meas tran clock_rise_pos when v(clk)=$&half rise=3
meas tran clock_rise_neg when v(clk)=$&half rise=4
meas tran part_pos when split=$&half td=2.4n rise=1
meas tran part_neg when split=$&minus_half td=3.4n fall=1
let resolve_pos = (part_pos - clock_rise_pos) * 1e12
let resolve_neg = (part_neg - clock_rise_neg) * 1e12
echo "resolve_pos_ps = $&resolve_pos"
echo "resolve_neg_ps = $&resolve_neg"
let resolve = resolve_pos
if resolve_neg > resolve_pos
  let resolve = resolve_neg
end
echo "resolve_ps = $&resolve"

* time the latch output, q rising for + and falling for -
meas tran q_pos when v(q)=$&half td=2.4n rise=1
meas tran q_neg when v(q)=$&half td=3.4n fall=1
let clock_to_q_pos = (q_pos - clock_rise_pos) * 1e12
let clock_to_q_neg = (q_neg - clock_rise_neg) * 1e12
let clock_to_q = clock_to_q_pos
if clock_to_q_neg > clock_to_q_pos
  let clock_to_q = clock_to_q_neg
end
echo "clock_to_q_ps = $&clock_to_q"

* average the slicer's supply current over the last two periods
meas tran charge integ i(Vsense) from=2n to=4n
let supply_ua = charge / 2n * 1e6
echo "supply_ua = $&supply_ua"
.endc

.end
