Slicer input-referred offset by binary search

* supply the blocks and the reference current
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 50u
Xbias iref vcm ib_ctle vss vss vss vss vdd vss bias

* drive the CTLE stage around vcm through 50 ohm
.param vid = 0
Vstimp stimp vcm {vid/2}
Vstimn stimn vcm {-vid/2}
Rstimp stimp ctlep 50
Rstimn stimn ctlen 50
Xctle ctlep ctlen inp inn vdd vss vss vss vss vss vss ib_ctle vdd vss ctle_stage

* clock the slicer through 50 ohm with 20 ps edges
Vclk clocksource 0 pulse(0 {vdd} 0.49n 20p 20p 480p 1n)
Rclk clocksource clk 50
Xdut inp inn clk q qb vdd vss slicer

* load q with a wire estimate alone
* The demultiplexer and the other slicers are left out to keep each search
* step short. The output buffers isolate the StrongARM from any latch load,
* and the input stays static, so neither moves the offset.
* wire estimate
Cwire q vss 3f

.control
set num_threads=1

* search limits on the CTLE stage input, in volts
* The offset is read at the slicer pins, so the CTLE stage's own offset and
* gain drop out.
let low = -0.064
let high = 0.064
let low_start = low
let high_start = high
let pin_low = low
let pin_high = high
let step = 0
let valid = 1

* halve the interval until it spans less than 0.25 mV at the pins, at most 12 times
while step < 12
  let middle = (low + high) / 2
  alterparam vid = $&middle
  reset
  tran 5p 2n
  let half = v(vdd)[0] / 2
  let pin_difference = v(inp) - v(inn)
  let output_difference = v(xdut.outp) - v(xdut.outn)
  meas tran pin find pin_difference at=1.45n
  meas tran decision find output_difference at=1.95n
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
.endc

.end
