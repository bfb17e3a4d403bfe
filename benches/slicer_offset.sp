Slicer input-referred offset by binary search

* supply the blocks and the reference current
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 50u
Xbias iref vcm ib_ctle vss vss vss vss vdd vss bias

* drive the CTLE stage around vcm through 50 ohm
Vstimp stimp vcm dc 0
Vstimn stimn vcm dc 0
Rstimp stimp ctlep 50
Rstimn stimn ctlen 50
Xctle ctlep ctlen inp inn vdd vss vss vss vss vss vss ib_ctle vdd vss ctle_stage

* clock the slicer through 50 ohm with 20 ps edges
* The first decision is thrown away but must stay, because a decision taken straight
* from the operating point reads up to 0.4 mV off that of a slicer already clocked.
Vclk clocksource 0 pulse(0 {vdd} 0.1n 20p 20p 480p 1n)
Rclk clocksource clk 50

* trim code, each bit a fraction of vdd set by its level source, all low for the untrimmed search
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

* load q with a wire estimate alone
* The demultiplexer and the other slicers are left out to keep each search
* step short. The output buffers isolate the StrongARM from any latch load,
* and the input stays static, so neither moves the offset.
* wire estimate
Cwire q vss 3f

.control
set num_threads=1


* Keep every run's step at 5 ps. A limit of 15 ps moved the threshold at trim code 31 by
* 0.3 mV at tt and that of some mismatch samples by 0.2 mV.

* search limits on the CTLE stage input, in volts
* The offset is read at the slicer pins, so the CTLE stage's own offset and
* gain drop out.
let low = -0.064
let high = 0.064
let low_start = low
let high_start = high
let pin_low = low
let pin_high = high
let middle = 0
let half_drive = 0
let step = 0
let valid = 1
let gain = 0
let zero_drive = 0
let majority = 0
let trim_code = 0
let magnitude_code = 0
let trimmed_offset_mv = 0
let bit_weight = 16
let low_known = 0
let high_known = 0
let width = 0
let attempt = 0

* halve the interval until it spans less than 0.25 mV at the pins, at most 12 times
while step < 12
  let middle = (low + high) / 2
  let half_drive = middle / 2
  alter vstimp dc = $&half_drive
  let half_drive = -middle / 2
  alter vstimn dc = $&half_drive
  tran 5p 1.57n
  let half = v(vdd)[0] / 2
  let pin_difference = v(inp) - v(inn)
  let output_difference = v(xdut.outp) - v(xdut.outn)
  meas tran pin find pin_difference at=1.06n
  meas tran decision find output_difference at=1.56n
  echo "search step $&step: input $&middle V, pins $&pin V, decision $&decision V"

  * An unresolved decision means the input sits on the threshold to far
  * better than the search step, so its sign is still taken.
  if abs(decision) < half
    echo "search step $&step: decision not resolved, sign taken"
  end

  if decision > 0
    let high = middle
    let pin_high = pin
  else
    let low = middle
    let pin_low = pin
  end
  let step = step + 1
  if pin_high - pin_low < 0.25m
    break
  end
end

* an offset outside the starting limits is not bracketed
if low = low_start
  let valid = 0
end
if high = high_start
  let valid = 0
end

if valid > 0
  let offset_mv = (pin_low + pin_high) / 2 * 1000
  echo "offset_mv = $&offset_mv"
else
  echo "search failed: offset not bracketed within $&low_start to $&high_start V"
end

* find the CTLE stage input that puts zero at the pins, from two operating points
alter vstimp dc = 0
alter vstimn dc = 0
op
let zero_drive = v(inp) - v(inn)
alter vstimp dc = 0.01
alter vstimn dc = -0.01
op
let gain = (v(inp) - v(inn) - zero_drive) / 0.02
let zero_drive = -zero_drive / gain
let half_drive = zero_drive / 2
alter vstimp dc = $&half_drive
let half_drive = -zero_drive / 2
alter vstimn dc = $&half_drive
echo "CTLE stage gain to the pins $&gain, zero at the pins for $&zero_drive V"

* Search the code as the calibration does, one decision per bit at zero input: the sign
* at magnitude 0, then trim_4 down to trim_0, each bit kept while the decision keeps the
* sign's majority. Six decisions set the six bits.
tran 5p 1.57n
let output_difference = v(xdut.outp) - v(xdut.outn)
meas tran decision find output_difference at=1.56n
let majority = 0
if decision > 0
  let majority = 1
end
if majority = 0
  alter vlevel5 dc = 1
end
foreach source vlevel4 vlevel3 vlevel2 vlevel1 vlevel0
  alter $source dc = 1
  tran 5p 1.57n
  let output_difference = v(xdut.outp) - v(xdut.outn)
  meas tran decision find output_difference at=1.56n
  if (decision > 0) = majority
    let magnitude_code = magnitude_code + bit_weight
  else
    alter $source dc = 0
  end
  let bit_weight = bit_weight / 2
end
let trim_code = magnitude_code
if majority = 0
  let trim_code = -magnitude_code
end
echo "trim_code = $&trim_code"

* Measure the residual at that code from a bracket of +-3 mV around zero at the pins, which
* holds one step of the code and the error of its search. A side of the bracket that no
* decision has reached is moved out to four times the last width, up to +-128 mV at the CTLE
* stage input, so that a DAC that moves the wrong way still gives a figure.
let low = zero_drive - 0.003
let high = zero_drive + 0.003
let width = 0.006
while attempt < 5
  let step = 0
  while step < 12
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
    echo "trimmed step $&step: input $&middle V, pins $&pin V, decision $&decision V"
    if decision > 0
      let high = middle
      let pin_high = pin
      let high_known = 1
    else
      let low = middle
      let pin_low = pin
      let low_known = 1
    end
    let step = step + 1
    if low_known > 0 & high_known > 0 & pin_high - pin_low < 0.25m
      break
    end

    * stop early at a side that no decision has reached
    if low_known * high_known = 0 & (high - low) * abs(gain) < 0.25m
      break
    end
  end
  if low_known > 0 & high_known > 0
    break
  end

  * move the unreached side out
  let width = width * 4
  if high_known = 0
    let high = low + width
    if high > 0.128
      let high = 0.128
    end
  end
  if low_known = 0
    let low = high - width
    if low < -0.128
      let low = -0.128
    end
  end
  let attempt = attempt + 1
  echo "trimmed search: threshold outside the bracket, widened to $&low to $&high V"
end

if low_known > 0 & high_known > 0
  let trimmed_offset_mv = (pin_low + pin_high) / 2 * 1000
  echo "trimmed_offset_mv = $&trimmed_offset_mv"
else
  echo "trimmed search failed: offset not bracketed within -0.128 to 0.128 V"
end
.endc

.end
