FO4 inverter delay
.include corner.sp

* define inverters scaled by s, pfet twice the nfet width
.subckt inv_std in out vdd vss s=1
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*s} l=0.15 nf=1 ad={0.84*s*0.29} as={0.84*s*0.29} pd={2*(0.84*s+0.29)} ps={2*(0.84*s+0.29)}
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.15 nf=1 ad={0.42*s*0.29} as={0.42*s*0.29} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}
.ends

.subckt inv_lvt in out vdd vss s=1
XMP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.84*s} l=0.35 nf=1 ad={0.84*s*0.29} as={0.84*s*0.29} pd={2*(0.84*s+0.29)} ps={2*(0.84*s+0.29)}
XMN out in vss vss sky130_fd_pr__nfet_01v8_lvt w={0.42*s} l=0.35 nf=1 ad={0.42*s*0.29} as={0.42*s*0.29} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}
.ends

* drive the supply and input edge
VDD vdd 0 {vdd}
VIN in 0 pulse(0 {vdd} 0.2n 20p 20p 0.98n 2n)

* build chains in steps of four
X1 in s1 vdd 0 inv_std s=1
X2 s1 s2 vdd 0 inv_std s=4
X3 s2 s3 vdd 0 inv_std s=16
X4 s3 s4 vdd 0 inv_std s=64
X5 s4 s5 vdd 0 inv_std s=256

X1l in l1 vdd 0 inv_lvt s=1
X2l l1 l2 vdd 0 inv_lvt s=4
X3l l2 l3 vdd 0 inv_lvt s=16
X4l l3 l4 vdd 0 inv_lvt s=64
X5l l4 l5 vdd 0 inv_lvt s=256

* measure the third stage on the second period
.meas tran std_tphl trig v(s2) val={vdd/2} rise=2 targ v(s3) val={vdd/2} fall=2
.meas tran std_tplh trig v(s2) val={vdd/2} fall=2 targ v(s3) val={vdd/2} rise=2
.meas tran lvt_tphl trig v(l2) val={vdd/2} rise=2 targ v(l3) val={vdd/2} fall=2
.meas tran lvt_tplh trig v(l2) val={vdd/2} fall=2 targ v(l3) val={vdd/2} rise=2

.control
set num_threads=1
tran 1p 4.5n
.endc
.end
