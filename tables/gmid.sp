gm/ID sweep of the 1.8 V devices
.include corner.sp

* sweep the gates, pfet gates mirrored below ground
VG g 0 0
Egp gp 0 g 0 -1
VDN dn 0 0.6
VDP dp 0 -0.6

* place each device at W = 5 um, source and bulk grounded
Xnfet_01v8_0p15 dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnfet_01v8_0p35 dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnfet_01v8_0p50 dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnfet_01v8_1p00 dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1.0 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

Xnfet_01v8_lvt_0p35 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnfet_01v8_lvt_0p50 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnfet_01v8_lvt_1p00 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1.0 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

Xpfet_01v8_0p15 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpfet_01v8_0p35 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpfet_01v8_0p50 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpfet_01v8_1p00 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=1.0 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

Xpfet_01v8_lvt_0p35 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpfet_01v8_lvt_0p50 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpfet_01v8_lvt_1p00 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* save the operating-point quantities of every device
foreach dev nfet_01v8 pfet_01v8
  foreach len 0p15 0p35 0p50 1p00
    foreach q id gm gds cgg vth vdsat
      save @m.x{$dev}_{$len}.msky130_fd_pr__{$dev}[$q]
    end
  end
end
foreach dev nfet_01v8_lvt pfet_01v8_lvt
  foreach len 0p35 0p50 1p00
    foreach q id gm gds cgg vth vdsat
      save @m.x{$dev}_{$len}.msky130_fd_pr__{$dev}[$q]
    end
  end
end

* sweep |Vgs| at |Vds| = 0.6 V
dc VG 0 1.8 0.005

* write one file per device and length
foreach dev nfet_01v8 pfet_01v8
  foreach len 0p15 0p35 0p50 1p00
    wrdata {$dev}_{$len}.dat @m.x{$dev}_{$len}.msky130_fd_pr__{$dev}[id] @m.x{$dev}_{$len}.msky130_fd_pr__{$dev}[gm] @m.x{$dev}_{$len}.msky130_fd_pr__{$dev}[gds] @m.x{$dev}_{$len}.msky130_fd_pr__{$dev}[cgg] @m.x{$dev}_{$len}.msky130_fd_pr__{$dev}[vth] @m.x{$dev}_{$len}.msky130_fd_pr__{$dev}[vdsat]
  end
end
foreach dev nfet_01v8_lvt pfet_01v8_lvt
  foreach len 0p35 0p50 1p00
    wrdata {$dev}_{$len}.dat @m.x{$dev}_{$len}.msky130_fd_pr__{$dev}[id] @m.x{$dev}_{$len}.msky130_fd_pr__{$dev}[gm] @m.x{$dev}_{$len}.msky130_fd_pr__{$dev}[gds] @m.x{$dev}_{$len}.msky130_fd_pr__{$dev}[cgg] @m.x{$dev}_{$len}.msky130_fd_pr__{$dev}[vth] @m.x{$dev}_{$len}.msky130_fd_pr__{$dev}[vdsat]
  end
end
.endc
.end
