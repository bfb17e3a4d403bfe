Differential return loss at the pads

* drive 100 ohm differential at 0.9 V common mode
VSP sp 0 dc 0.9 ac 0.5
VSN sn 0 dc 0.9 ac 0.5 180
RSP sp padp 50
RSN sn padn 50

* supply the blocks and the reference current
VDD vdd 0 {vdd}
IREF vdd iref 50u

* place the pads and termination
XPADP padp corep vdd 0 rx_pad
XPADN padn coren vdd 0 rx_pad
XTERM corep coren inp inn vcm vdd 0 rx_term

* bias the CTLE, unused mirror outputs returned to ground
XBIAS iref vcm ib1 ib2 0 0 0 vdd 0 bias

* load with both CTLE stages at rs_0 and every cs bit on
XCTLE1 inp inn mid1p mid1n vdd vdd 0 vdd vdd vdd vdd ib1 vdd 0 ctle_stage
XCTLE2 mid1p mid1n outp outn vdd vdd 0 vdd vdd vdd vdd ib2 vdd 0 ctle_stage

.control
set num_threads=1
ac dec 40 10k 1G

* derive Sdd11 from the input impedance
let vdiff = v(padp) - v(padn)
let idiff = ((v(sp) - v(padp)) - (v(sn) - v(padn))) / 100
let zdiff = vdiff / idiff
let sdd11 = (zdiff - 100) / (zdiff + 100)
let loss = -db(sdd11)
let zreal = real(zdiff)
meas ac return_loss_db min loss from=0.999e6 to=1.001e9
meas ac zdiff_dc_ohm find zreal at=1e6

* find the coupling corner, 3 dB below the 100 MHz gain
let gain = db((v(inp) - v(inn)) / vdiff)
meas ac passband_db find gain at=100e6
let target = passband_db - 3
meas ac corner_hz when gain=$&target
let hp_corner_mhz = corner_hz / 1e6
print hp_corner_mhz
.endc
.end
