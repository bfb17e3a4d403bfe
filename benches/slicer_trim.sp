Slicer trim DAC threshold at every code

* supply the blocks and the reference current
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 50u
Xbias iref vcm ib_ctle vss vss vss vss vdd vss bias

* drive the CTLE stage around vcm through 50 ohm
* The swing sources stay at zero during the searches and toggle the input at every
* falling clock edge for the resolve runs.
Vstimp stimp swingp dc 0
Vstimn stimn swingn dc 0
Vswingp swingp vcm dc 0 pulse(0 0 1n 20p 20p 0.98n 2n)
Vswingn swingn vcm dc 0 pulse(0 0 1n 20p 20p 0.98n 2n)
Rstimp stimp ctlep 50
Rstimn stimn ctlen 50
Xctle ctlep ctlen inp inn vdd vss vss vss vss vss vss ib_ctle vdd vss ctle_stage

* clock the slicer through 50 ohm with 20 ps edges
* The searches read the second decision, because a decision taken straight from the operating
* point reads up to 0.4 mV off that of a slicer already clocked. The resolve runs move the
* first edge back to 0.49 ns.
Vclk clocksource 0 pulse(0 {vdd} 0.1n 20p 20p 480p 1n)
Rclk clocksource clk 50

* trim code, each bit a fraction of vdd set by its level source
Vlevel0 level0 0 dc 0
Vlevel1 level1 0 dc 0
Vlevel2 level2 0 dc 0
Vlevel3 level3 0 dc 0
Vlevel4 level4 0 dc 0
Vlevel5 level5 0 dc 0
Btrim0 trim_0 0 v = v(vdd) * v(level0)
Btrim1 trim_1 0 v = v(vdd) * v(level1)
Btrim2 trim_2 0 v = v(vdd) * v(level2)
Btrim3 trim_3 0 v = v(vdd) * v(level3)
Btrim4 trim_4 0 v = v(vdd) * v(level4)
Btrim5 trim_5 0 v = v(vdd) * v(level5)
Xdut inp inn clk q qb trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 vdd vss slicer

* wire estimate
Cwire q vss 3f

.control
set num_threads=1

* keep every vector of the searches in the const plot
let code = 0
let magnitude = 0
let bit_level = 0
let index = 0
let low = 0
let high = 0
let middle = 0
let half_drive = 0
let pin_low = 0
let pin_high = 0
let low_moved = 0
let high_moved = 0
let step = 0
let attempt = 0
let direction = 1
let last_drive = 0
let valid = 1
let thresholds = vector(63) * 0
let drives = vector(63) * 0
let settled = 0
let rising = 0
let largest_step = 0
let difference = 0
let range_positive = 0
let range_negative = 0
let gain = 0
let swing = 0
let resolve = 0
let resolve_worst = 0
let threshold = 0
let part_pos = 0
let part_neg = 0
let clock_rise_pos = 1
let clock_rise_neg = 1
let clock_high = 0

* Each code's search starts from a 3 mV bracket at the CTLE stage input, from 0.5 mV below
* the last code's threshold to 2.5 mV beyond it, and halves it 4 times to 0.19 mV. Adjacent
* codes lie 1.2 to 1.7 mV apart there at tt. A bracket that the threshold leaves is moved on by
* its own width, at most 8 times. Code 0 is searched over +-64 mV in 10 halvings, to 0.125 mV,
* which is finer than the grid of the other codes.
* Keep every run's step at 5 ps. A limit of 15 ps moved the threshold at code 31 by 0.3 mV at tt.
let sweep_index = 0
while sweep_index < 63
  * visit 0, then +1 to +31, then -1 to -31
  let code = sweep_index
  if sweep_index > 31
    let code = 31 - sweep_index
  end
  let index = code + 31

  * set the code's levels
  let bit_level = 0
  if code < 0
    let bit_level = 1
  end
  alter vlevel5 dc = $&bit_level
  let magnitude = abs(code)
  foreach source vlevel0 vlevel1 vlevel2 vlevel3 vlevel4
    let bit_level = magnitude - 2 * floor(magnitude / 2)
    let magnitude = floor(magnitude / 2)
    alter $source dc = $&bit_level
  end

  * choose the bracket from the last threshold
  let direction = 1
  if code < 0
    let direction = -1
  end
  if code = -1
    let last_drive = drives[31]
  end
  if code = 0
    let low = -0.064
    let high = 0.064
  else
    let low = last_drive - 0.0005
    let high = last_drive + 0.0025
    if direction < 0
      let low = last_drive - 0.0025
      let high = last_drive + 0.0005
    end
  end

  let attempt = 0
  let settled = 0
  while settled = 0
    let low_moved = 0
    let high_moved = 0
    let step = 0
    while step < 10
      let middle = (low + high) / 2
      let half_drive = middle / 2
      alter vstimp dc = $&half_drive
      let half_drive = -middle / 2
      alter vstimn dc = $&half_drive
      tran 5p 1.57n
      let pin_difference = v(inp) - v(inn)
      let output_difference = v(xdut.outp) - v(xdut.outn)
      meas tran pin find pin_difference at=1.06n
      meas tran decision find output_difference at=1.56n
      if decision > 0
        let high = middle
        let pin_high = pin
        let high_moved = 1
      else
        let low = middle
        let pin_low = pin
        let low_moved = 1
      end
      let step = step + 1
      if code <> 0 & step = 4
        break
      end
    end

    * move an unbracketed window on by its width and search again
    let settled = 1
    if low_moved = 0
      let settled = 0
      let high = low + 0.0005
      let low = low - 0.0025
    end
    if high_moved = 0
      let settled = 0
      let low = high - 0.0005
      let high = high + 0.0025
    end
    let attempt = attempt + 1
    if settled = 0 & attempt > 8
      let valid = 0
      let settled = 1
      echo "code $&code: threshold not bracketed after $&attempt windows"
    end
  end

  let threshold = (pin_low + pin_high) / 2 * 1000
  let last_drive = (low + high) / 2
  let thresholds[$&index] = threshold
  let drives[$&index] = last_drive
  echo "code $&code: threshold $&threshold mV at the pins, $&last_drive V at the CTLE stage input"
  let sweep_index = sweep_index + 1
end

* count the steps that rise and find the largest
let index = 0
while index < 62
  let difference = thresholds[index + 1] - thresholds[index]
  if difference > 0
    let rising = rising + 1
  end
  if abs(difference) > largest_step
    let largest_step = abs(difference)
  end
  let index = index + 1
end
let range_positive = thresholds[62] - thresholds[31]
let range_negative = thresholds[31] - thresholds[0]
let trim_range = range_positive
if range_negative < trim_range
  let trim_range = range_negative
end
if valid > 0
  echo "trim_range_mv = $&trim_range"
  echo "trim_step_mv = $&largest_step"
  echo "trim_rising_steps = $&rising"
else
  echo "trim sweep failed: some threshold was not bracketed"
end

* find the swing at the CTLE stage input for 20 mV at the pins from the ends of the sweep
let gain = (thresholds[62] - thresholds[0]) / 1000 / (drives[62] - drives[0])
let swing = 0.02 / gain / 2
echo "CTLE stage gain to the pins $&gain, swing $&swing V a side"

* time the split of the StrongARM outputs at 20 mV beyond each end's threshold
let clock_high = v(vdd)[0]
alter @vclk[pulse] = [ 0 $&clock_high 0.49n 20p 20p 480p 1n ]
foreach end_code 31 -31
  let code = $end_code
  let index = code + 31
  let bit_level = 0
  if code < 0
    let bit_level = 1
  end
  alter vlevel5 dc = $&bit_level
  foreach source vlevel0 vlevel1 vlevel2 vlevel3 vlevel4
    alter $source dc = 1
  end
  let half_drive = drives[index] / 2
  alter vstimp dc = $&half_drive
  let half_drive = -drives[index] / 2
  alter vstimn dc = $&half_drive
  let high = swing
  let low = -swing
  alter @vswingp[pulse] = [ $&high $&low 1n 20p 20p 0.98n 2n ]
  alter @vswingn[pulse] = [ $&low $&high 1n 20p 20p 0.98n 2n ]
  * clear the last run's crossings, since a failed measure keeps its old value
  setplot const
  let part_pos = 0
  let part_neg = 0
  let clock_rise_pos = 1
  let clock_rise_neg = 1
  tran 2p 4n
  let half = v(vdd)[0] / 2
  let minus_half = -half
  let pin_difference = (v(inp) - v(inn)) * 1000
  meas tran input_pos_mv find pin_difference at=2.48n
  meas tran input_neg_mv find pin_difference at=3.48n
  let split = v(xdut.outp) - v(xdut.outn)
  meas tran clock_rise_pos when v(clk)=$&half rise=3
  meas tran clock_rise_neg when v(clk)=$&half rise=4
  meas tran part_pos when split=$&half td=2.4n rise=1
  meas tran part_neg when split=$&minus_half td=3.4n fall=1
  let resolve = (part_pos - clock_rise_pos) * 1e12
  if (part_neg - clock_rise_neg) * 1e12 > resolve
    let resolve = (part_neg - clock_rise_neg) * 1e12
  end
  echo "code $&code: $&input_pos_mv and $&input_neg_mv mV at the pins, resolved in $&resolve ps"
  if part_pos < clock_rise_pos | part_neg < clock_rise_neg
    let valid = 0
    echo "code $&code: a decision did not resolve within its half period"
  end
  if resolve > resolve_worst
    let resolve_worst = resolve
  end
end
if valid > 0
  echo "trim_resolve_ps = $&resolve_worst"
end
.endc

.end
