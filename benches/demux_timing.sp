* Demux retiming at the slicer timing limits

.include corner.spice
.include ../spice/divider.sp
.include ../spice/demux.sp

.param tres_d=450p
.param tres_e=450p

* supplies and half-rail reference
* The divider and the demultiplexers have their own source to measure their current.
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VHALF half 0 {vdd/2}

* data clock from the bench
VDCK dck_src 0 pulse(0 {vdd} 1n 20p 20p 480p 1n)
VDCKB dckb_src 0 pulse({vdd} 0 1n 20p 20p 480p 1n)
RDCK dck_src dck 50
RDCKB dckb_src dckb 50

* stand-ins for two slicer clock inputs on each phase
CSLK dck 0 40f
CSLKB dckb 0 40f

XDIV dck dckb ck2 ck4 ck4b ck8 ck1 ck1b vddc 0 divider
CCK8 ck8 0 10f

* slicer outputs, each launched tres after its clock edge
* The sources are inverted because an inverter of the SR latch's size drives each d.
VSD0 src_sd0 0 pwl(0.000n 0 2.000n 0 2.020n {vdd} 3.000n {vdd} 3.020n 0 4.000n 0 4.020n {vdd}
+ 5.000n {vdd} 5.020n 0 6.000n 0 6.020n {vdd} 10.000n {vdd} 10.020n 0 11.000n 0 11.020n {vdd}
+ 13.000n {vdd} 13.020n 0 14.000n 0 14.020n {vdd} 15.000n {vdd} 15.020n 0 17.000n 0 17.020n {vdd}
+ 19.000n {vdd} 19.020n 0 24.000n 0 24.020n {vdd} 27.000n {vdd} 27.020n 0 29.000n 0 29.020n {vdd}
+ 30.000n {vdd} 30.020n 0 33.000n 0 33.020n {vdd} 34.000n {vdd} 34.020n 0 35.000n 0 35.020n {vdd}
+ 36.000n {vdd} 36.020n 0 37.000n 0 37.020n {vdd} 41.000n {vdd} 41.020n 0 42.000n 0 42.020n {vdd}
+ 44.000n {vdd} 44.020n 0 45.000n 0 45.020n {vdd}) td={tres_d}
VSD1 src_sd1 0 pwl(0.000n {vdd} 3.500n {vdd} 3.520n 0 8.500n 0 8.520n {vdd} 11.500n {vdd} 11.520n 0
+ 13.500n 0 13.520n {vdd} 14.500n {vdd} 14.520n 0 17.500n 0 17.520n {vdd} 18.500n {vdd} 18.520n 0
+ 19.500n 0 19.520n {vdd} 20.500n {vdd} 20.520n 0 21.500n 0 21.520n {vdd} 25.500n {vdd} 25.520n 0
+ 26.500n 0 26.520n {vdd} 28.500n {vdd} 28.520n 0 29.500n 0 29.520n {vdd} 30.500n {vdd} 30.520n 0
+ 32.500n 0 32.520n {vdd} 34.500n {vdd} 34.520n 0 39.500n 0 39.520n {vdd} 42.500n {vdd} 42.520n 0
+ 44.500n 0 44.520n {vdd} 45.500n {vdd} 45.520n 0) td={tres_d}
VSE0 src_se0 0 pwl(0.000n {vdd} 3.250n {vdd} 3.270n 0 6.250n 0 6.270n {vdd} 8.250n {vdd} 8.270n 0
+ 9.250n 0 9.270n {vdd} 12.250n {vdd} 12.270n 0 13.250n 0 13.270n {vdd} 14.250n {vdd} 14.270n 0
+ 15.250n 0 15.270n {vdd} 16.250n {vdd} 16.270n 0 20.250n 0 20.270n {vdd} 21.250n {vdd} 21.270n 0
+ 23.250n 0 23.270n {vdd} 24.250n {vdd} 24.270n 0 25.250n 0 25.270n {vdd} 27.250n {vdd} 27.270n 0
+ 29.250n 0 29.270n {vdd} 34.250n {vdd} 34.270n 0 37.250n 0 37.270n {vdd} 39.250n {vdd} 39.270n 0
+ 40.250n 0 40.270n {vdd} 43.250n {vdd} 43.270n 0 44.250n 0 44.270n {vdd} 45.250n {vdd} 45.270n 0) td={tres_e}
VSE1 src_se1 0 pwl(0.000n 0 4.750n 0 4.770n {vdd} 5.750n {vdd} 5.770n 0 7.750n 0 7.770n {vdd}
+ 8.750n {vdd} 8.770n 0 9.750n 0 9.770n {vdd} 11.750n {vdd} 11.770n 0 13.750n 0 13.770n {vdd}
+ 18.750n {vdd} 18.770n 0 21.750n 0 21.770n {vdd} 23.750n {vdd} 23.770n 0 24.750n 0 24.770n {vdd}
+ 27.750n {vdd} 27.770n 0 28.750n 0 28.770n {vdd} 29.750n {vdd} 29.770n 0 30.750n 0 30.770n {vdd}
+ 31.750n {vdd} 31.770n 0 35.750n 0 35.770n {vdd} 36.750n {vdd} 36.770n 0 38.750n 0 38.770n {vdd}
+ 39.750n {vdd} 39.770n 0 40.750n 0 40.770n {vdd} 42.750n {vdd} 42.770n 0 44.750n 0 44.770n {vdd}) td={tres_e}
RSD0 src_sd0 in_sd0 50
RSD1 src_sd1 in_sd1 50
RSE0 src_se0 in_se0 50
RSE1 src_se1 in_se1 50
XMNsd0 q_sd0 in_sd0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPsd0 q_sd0 in_sd0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNsd1 q_sd1 in_sd1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPsd1 q_sd1 in_sd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNse0 q_se0 in_se0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPse0 q_se0 in_se0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNse1 q_se1 in_se1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPse1 q_se1 in_se1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* demultiplexers on the data clock phases
XDSD0 q_sd0 ck1 ck1 ck2 ck4 ck4b sd0_0 sd0_1 sd0_2 sd0_3 vddc 0 demux
XDSD1 q_sd1 ck1b ck1 ck2 ck4 ck4b sd1_0 sd1_1 sd1_2 sd1_3 vddc 0 demux
XDSE0 q_se0 ck1 ck1 ck2 ck4 ck4b se0_0 se0_1 se0_2 se0_3 vddc 0 demux
XDSE1 q_se1 ck1b ck1 ck2 ck4 ck4b se1_0 se1_1 se1_2 se1_3 vddc 0 demux

* stand-ins for the logic inputs
CSD0 sd0_0 0 5f
CSD1 sd0_1 0 5f
CSD2 sd0_2 0 5f
CSD3 sd0_3 0 5f
CSD4 sd1_0 0 5f
CSD5 sd1_1 0 5f
CSD6 sd1_2 0 5f
CSD7 sd1_3 0 5f
CSE0 se0_0 0 5f
CSE1 se0_1 0 5f
CSE2 se0_2 0 5f
CSE3 se0_3 0 5f
CSE4 se1_0 0 5f
CSE5 se1_1 0 5f
CSE6 se1_2 0 5f
CSE7 se1_3 0 5f

.control
set num_threads=1
tran 10p 30n

* bit patterns sent, 31 bits each
compose dpat values 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0 0 1 0 1 1 0 0 1 1 1 1
compose epat values 0 1 0 1 1 1 1 0 1 1 0 1 0 0 1 1 0 0 0 0 0 1 1 1 0 0 1 0 0 0 1
let half = v(half)[0]

* print clock delays from the dck edge at 20 ns
meas tran t_ck1 when v(ck1)=v(half) rise=20
meas tran t_ck1b when v(ck1b)=v(half) rise=20
meas tran t_dck when v(dck)=v(half) rise=20
let ck1_delay_ps = (t_ck1 - t_dck)*1e12
meas tran t_dckf when v(dck)=v(half) fall=20
let ck1b_delay_ps = (t_ck1b - t_dckf)*1e12
print ck1_delay_ps ck1b_delay_ps

* print the delay of the stand-in latch output, which adds to tres
meas tran t_in when v(in_sd0)=v(half) rise=1
meas tran t_q when v(q_sd0)=v(half) fall=1
let d_delay_ps = (t_q - t_in)*1e12
print d_delay_ps

* print the supply current of the divider and demultiplexers
meas tran i_clock avg i(vddc) from=10n to=26n
let current_ua = -i_clock*1e6
print current_ua

* find the first word clock edge after the divider settles
let t4 = 0
meas tran t4 when v(ck4)=v(half) rise=3
if t4 = 0
  echo "demux_timing: no ck4 edge found"
  let t4 = 1
end
let ck4_delay_ps = (t4 - 1n - floor((t4 - 1n)/1n)*1n)*1e12
print ck4_delay_ps

* print the delays of ck2 and ck4b, which clock the pair and hold flops
let t2 = 0
let t4b = 0
meas tran t2 when v(ck2)=v(half) rise=5
meas tran t4b when v(ck4b)=v(half) rise=3
if (t2 = 0) or (t4b = 0)
  echo "demux_timing: ck2 or ck4b has too few rising edges"
else
  let ck2_delay_ps = (t2 - 1n - floor((t2 - 1n)/1n)*1n)*1e12
  let ck4b_delay_ps = (t4b - 1n - floor((t4b - 1n)/1n)*1n)*1e12
  print ck2_delay_ps ck4b_delay_ps
end

* compare each word with the bits sent
let m0 = floor((t4 - 1n)/1n + 0.001)
let errors_sd0 = 0
let errors_sd1 = 0
let errors_se0 = 0
let errors_se1 = 0
let words = 0
let k = 0
while k < 6
  let tcap = t4 + k*4n + 2n
  let m = m0 + 4*k
  let base = 2*m - 10
  if (base >= 0) and (tcap < 29.8n)
    let i = 0
    while i < 4
      let jeven = base + 2*i
      let jodd = jeven + 1
      let e_odd = dpat[jodd - 31*floor(jodd/31)]
      let e_even = dpat[jeven - 31*floor(jeven/31)]
      let f_odd = epat[jodd - 31*floor(jodd/31)]
      let f_even = epat[jeven - 31*floor(jeven/31)]
      meas tran b_sd1 find v(sd1_$&i) at=$&tcap
      meas tran b_sd0 find v(sd0_$&i) at=$&tcap
      meas tran b_se1 find v(se1_$&i) at=$&tcap
      meas tran b_se0 find v(se0_$&i) at=$&tcap
      if (b_sd1 > half) ne e_odd
        let errors_sd1 = errors_sd1 + 1
      end
      if (b_sd0 > half) ne e_even
        let errors_sd0 = errors_sd0 + 1
      end
      if (b_se1 > half) ne f_odd
        let errors_se1 = errors_se1 + 1
      end
      if (b_se0 > half) ne f_even
        let errors_se0 = errors_se0 + 1
      end
      let i = i + 1
    end
    let words = words + 1
  end
  let k = k + 1
end
echo "words_checked = $&words"
echo "errors_sd0 = $&errors_sd0"
echo "errors_sd1 = $&errors_sd1"
echo "errors_se0 = $&errors_se0"
echo "errors_se1 = $&errors_se1"
.endc

.end
