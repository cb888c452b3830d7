* ringamp stub in the style of the extraction, for the ngloop netlist tests: numbered devices, nets in lower case
.subckt ringamp VDD VSS VIN VOUT VCM IREF EN AZ
X0 o1 x1 s1p VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X1 s1p x1 o1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X2 o1 x1 s1n VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X3 s1p enib vdda1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X4 vdda1 enib s1p VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X5 s2p enib vdda2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X6 o2 x2 s2p VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X7 o2 x2 s2n VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X8 VOUT o2ps sop VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5
X9 VOUT o2ns son VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.84
X10 VOUT o2p sop VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
X11 son o2n VOUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X12 sop enob VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
X13 x1 shb x1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X14 o1 o1 s1p VDD sky130_fd_pr__pfet_01v8_lvt w=1.625 l=0.35
X15 vg VOUT sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X16 vg VIN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X17 x1 vg sky130_fd_pr__cap_mim_m3_1 l=17 w=17
X18 x2 o1 sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X19 o2p o2 sky130_fd_pr__cap_mim_m3_1 l=9 w=9
X20 o2n o2 sky130_fd_pr__cap_mim_m3_1 l=9 w=9
X21 o2ps o2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X22 o2ns o2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X23 pm1 pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5
X24 pgd pgd VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5
X25 vri vri VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X26 vgr vbng VSS sky130_fd_pr__res_xhigh_po_0p35 l=5
X27 vbpg vgp VSS sky130_fd_pr__res_xhigh_po_0p35 l=7
X28 vbng ben vbn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X29 vbpg ben vbp VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X30 vgr ben vbns VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X31 vgp ben vbps VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Cw0 vg VSS 1.2e-15
Cw1 VOUT vg 3.4e-16
.ends
