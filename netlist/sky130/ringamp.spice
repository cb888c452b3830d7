* ring amplifier on SKY130: schematic template, sizes come from design/sky130/ringamp.json
.subckt ringamp VDD VSS VIN VOUT VCM IREF EN AZ

* phases: EN buffer and delay chain
XMI1N ENB EN VSS VSS {MI1N}
XMI1P ENB EN VDD VDD {MI1P}
XMD1N D1 ENB VSS VSS {MD1N}
XMD1P D1 ENB VDD VDD {MD1P}
XMD2N D2 D1 VSS VSS {MD2N}
XMD2P D2 D1 VDD VDD {MD2P}
XMD3N D3 D2 VSS VSS {MD3N}
XMD3P D3 D2 VDD VDD {MD3P}
XMD4N END D3 VSS VSS {MD4N}
XMD4P END D3 VDD VDD {MD4P}
XMCD1 VSS D1 VSS VSS {MCD1}
XMCD3 VSS D3 VSS VSS {MCD3}
XMI3N ENDB END VSS VSS {MI3N}
XMI3P ENDB END VDD VDD {MI3P}

* output stage enable, without delay
XMI10N ENO ENB VSS VSS {MI10N}
XMI10P ENO ENB VDD VDD {MI10P}
XMI11N ENOB ENO VSS VSS {MI11N}
XMI11P ENOB ENO VDD VDD {MI11P}

* EN switch phase, held a delay past EN falling
XMG1NA ENI ENB G1M VSS {MG1NA}
XMG1NB G1M END VSS VSS {MG1NB}
XMG1PA ENI ENB VDD VDD {MG1PA}
XMG1PB ENI END VDD VDD {MG1PB}
XMI2N ENIB ENI VSS VSS {MI2N}
XMI2P ENIB ENI VDD VDD {MI2P}

* bias sampling phase, a delay after EN rising
XMG2NA BENB EN G2M VSS {MG2NA}
XMG2NB G2M ENDB VSS VSS {MG2NB}
XMG2PA BENB EN VDD VDD {MG2PA}
XMG2PB BENB ENDB VDD VDD {MG2PB}
XMI4N BEN BENB VSS VSS {MI4N}
XMI4P BEN BENB VDD VDD {MI4P}

* auto-zero phase, a delay after EN rising
XMG3NA AZNB AZ G3M VSS {MG3NA}
XMG3NB G3M ENDB VSS VSS {MG3NB}
XMG3PA AZNB AZ VDD VDD {MG3PA}
XMG3PB AZNB ENDB VDD VDD {MG3PB}
XMI5N AZI AZNB VSS VSS {MI5N}
XMI5P AZI AZNB VDD VDD {MI5P}
XMI6N AZIB AZI VSS VSS {MI6N}
XMI6P AZIB AZI VDD VDD {MI6P}

* pass gate sampling phase, in auto-zero only
* The stage-short phase again, from a gate of its own beside the PG switch, so that the short's nets
* stay in the core. PG is held through power-down, so the charge the pass devices take from their gate
* as they switch off comes back as they switch on, whatever the power-down length.
XMG4NA PGSB AZ G4M VSS {MG4NA}
XMG4NB G4M ENI VSS VSS {MG4NB}
XMG4PA PGSB AZ VDD VDD {MG4PA}
XMG4PB PGSB ENI VDD VDD {MG4PB}
XMI12N PGS PGSB VSS VSS {MI12N}
XMI12P PGS PGSB VDD VDD {MI12P}

* stage short phase, in auto-zero without delay
XMG5NA SHX AZ G5M VSS {MG5NA}
XMG5NB G5M ENI VSS VSS {MG5NB}
XMG5PA SHX AZ VDD VDD {MG5PA}
XMG5PB SHX ENI VDD VDD {MG5PB}
XMI8N SH SHX VSS VSS {MI8N}
XMI8P SH SHX VDD VDD {MI8P}
XMI9N SHB SH VSS VSS {MI9N}
XMI9P SHB SH VDD VDD {MI9P}

* reference input and PMOS mirror
XMNREF IREF IREF VSS VSS {MNREF}
XMNC1 PB IREF VSS VSS {MNC1}
XMPB PB PB VDD VDD {MPB}

* NMOS replica and deadzone string
XMPC1 VGR PB VDD VDD {MPC1}
XMNR VGR VGR VSS VSS {MNR}
XRDZN VGR VBNG VSS {RDZN}
XMNC2 VBNG IREF VSS VSS {MNC2}

* PMOS replica and deadzone string
XMPR VGP VGP VDD VDD {MPR}
XRDZP VBPG VGP VSS {RDZP}
XMPC2 VBPG PB VDD VDD {MPC2}
XMNC3 VGP IREF VSS VSS {MNC3}

* bias lines held behind the bias sampling switches
XSBNN VBNG BEN VBN VSS {SBNN}
XSBNP VBNG BENB VBN VDD {SBNP}
XSBPN VBPG BEN VBP VSS {SBPN}
XSBPP VBPG BENB VBP VDD {SBPP}
XSBNSN VGR BEN VBNS VSS {SBNSN}
XSBNSP VGR BENB VBNS VDD {SBNSP}
XSBPSN VGP BEN VBPS VSS {SBPSN}
XSBPSP VGP BENB VBPS VDD {SBPSP}
XCBN VSS VBN VSS VSS {CBN}
XCBP VDD VBP VDD VDD {CBP}
XCBNS VSS VBNS VSS VSS {CBNS}
XCBPS VDD VBPS VDD VDD {CBPS}

* VDDA1 and VDDA2 rails: mirrored pass devices with their gate held in amplify, replica inverter
XMNC4 PGD IREF VSS VSS {MNC4}
XMPG PGD PGD VDD VDD {MPG}
XSPGN PGD PGS PG VSS {SPGN}
XSPGP PGD PGSB PG VDD {SPGP}
XCPG VDD PG VDD VDD {CPG}
XMPM1 PM1 PG VDD VDD {MPM1}
XMPMS1 VDDA1 ENIB PM1 VDD {MPMS1}
XCDA1 VSS VDDA1 VSS VSS {CDA1}
XMPM2 PM2 PG VDD VDD {MPM2}
XMPMS2 VDDA2 ENIB PM2 VDD {MPMS2}
XCDA2 VSS VDDA2 VSS VSS {CDA2}
XMPRP VDDA2 PG VDD VDD {MPRP}
XMRN VRI VRI VSS VSS {MRN}
XMRP VRI VRI VDDA2 VDD {MRP}

* input, feedback and auto-zero capacitors, top plate first
XCIN VG VIN {CIN}
XCF VG VOUT {CF}
XCAZ1 X1 VG {CAZ1}
XCAZ2 X2 O1 {CAZ2}
XCAZP O2P O2 {CAZP}
XCAZN O2N O2 {CAZN}
XCAZPS O2PS O2 {CAZPS}
XCAZNS O2NS O2 {CAZNS}

* stage 1, with a diode-connected inverter that sets its gain
XMENP1 S1P ENIB VDDA1 VDD {MENP1}
XM1P O1 X1 S1P VDD {M1P}
XM1N O1 X1 S1N VSS {M1N}
XMENN1 S1N ENI VSS VSS {MENN1}
XMLP1 O1 O1 S1P VDD {MLP1}
XMLN1 O1 O1 S1N VSS {MLN1}

* stage 2
XMENP2 S2P ENIB VDDA2 VDD {MENP2}
XM2P O2 X2 S2P VDD {M2P}
XM2N O2 X2 S2N VSS {M2N}
XMENN2 S2N ENI VSS VSS {MENN2}

* output stage: large branch on O2P and O2N, small branch on O2PS and O2NS
XMENPO SOP ENOB VDD VDD {MENPO}
XMPL VOUT O2P SOP VDD {MPL}
XMPS VOUT O2PS SOP VDD {MPS}
XMNS VOUT O2NS SON VSS {MNS}
XMNL VOUT O2N SON VSS {MNL}
XMENNO SON ENO VSS VSS {MENNO}

* auto-zero switches
* The VG reset and the stage-1 short are NMOS only, each with a quarter-width dummy on the stored
* node driven by the complement; in the circuit a quarter, not a half, centres the output offset.
XSVGN VG AZI VCM VSS {SVGN}
XSVGD VG AZIB VG VSS {SVGD}
XSVON VOUT AZI VCM VSS {SVON}
XSVOP VOUT AZIB VCM VDD {SVOP}
XSPN O2P AZI VBP VSS {SPN}
XSPP O2P AZIB VBP VDD {SPP}
XSNN O2N AZI VBN VSS {SNN}
XSNP O2N AZIB VBN VDD {SNP}
XSPSN O2PS AZI VBPS VSS {SPSN}
XSPSP O2PS AZIB VBPS VDD {SPSP}
XSNSN O2NS AZI VBNS VSS {SNSN}
XSNSP O2NS AZIB VBNS VDD {SNSP}

* stage shorts, closed in auto-zero
XS1N X1 SH O1 VSS {S1N}
XS1D X1 SHB X1 VSS {S1D}
XS2N X2 SH O2 VSS {S2N}
XS2P X2 SHB O2 VDD {S2P}

* O2 hold at the replica trip point in power-down
XSHN O2 ENIB VRI VSS {SHN}
XSHP O2 ENI VRI VDD {SHP}
.ends
