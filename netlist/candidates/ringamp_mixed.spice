* ring amplifier, stage-supply candidate with a common-source stage 1 and a split-gate stage 2: model template, sizes from ringsize candidates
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

* pass gate sampling phase, in auto-zero and once the stages are off
XMI7N AZB AZ VSS VSS {MI7N}
XMI7P AZB AZ VDD VDD {MI7P}
XMG4NA PGS AZB G4M VSS {MG4NA}
XMG4NB G4M ENI VSS VSS {MG4NB}
XMG4PA PGS AZB VDD VDD {MG4PA}
XMG4PB PGS ENI VDD VDD {MG4PB}
XMI12N PGSB PGS VSS VSS {MI12N}
XMI12P PGSB PGS VDD VDD {MI12P}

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

* PMOS loads: copies of a diode on IREF, their gate PG held in amplify as on the fourth cut
XMNC4 PGD IREF VSS VSS {MNC4}
XMPG PGD PGD VDD VDD {MPG}
XSPGN PGD PGS PG VSS {SPGN}
XSPGP PGD PGSB PG VDD {SPGP}
XCPG VDD PG VDD VDD {CPG}
* stage 2's PMOS bias: a diode on a copy of IREF, sampled onto its PMOS gate in auto-zero
XMNB2 VB2 IREF VSS VSS {MNB2}
XMPB2 VB2 VB2 VDD VDD {MPB2}

* O2 replica for power-down: an NMOS diode on a copy of stage 2's PMOS bias
XMRL VRI VB2 VDD VDD {MRL}
XMRN VRI VRI VSS VSS {MRN}

* input, feedback and auto-zero capacitors, top plate first
XCIN VG VIN {CIN}
XCF VG VOUT {CF}
XCAZ1 X1 VG {CAZ1}
XCAZ2N X2N O1 {CAZ2N}
XCAZ2P X2P O1 {CAZ2P}
XCAZP O2P O2 {CAZP}
XCAZN O2N O2 {CAZN}
XCAZPS O2PS O2 {CAZPS}
XCAZNS O2NS O2 {CAZNS}

* stage 1: NMOS common source with a PMOS current-source load, and an NMOS diode that sets its gain.
* The load's source sits on VDD, as its diode's does, and its enable switch on the drain side.
XM1L S1P PG VDD VDD {M1L}
XMENP1 O1 ENIB S1P VDD {MENP1}
XM1N O1 X1 S1N VSS {M1N}
XMENN1 S1N ENI VSS VSS {MENN1}
XMLN1 O1 O1 S1N VSS {MLN1}

* stage 2: split gates on VDD, with an NMOS diode that sets its gain
XM2P S2P X2P VDD VDD {M2P}
XMENP2 O2 ENIB S2P VDD {MENP2}
XM2N O2 X2N S2N VSS {M2N}
XMENN2 S2N ENI VSS VSS {MENN2}
XMLN2 O2 O2 S2N VSS {MLN2}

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

* stage 2's PMOS gate samples its bias with the VG reset
XS2PN X2P AZI VB2 VSS {S2PN}
XS2PP X2P AZIB VB2 VDD {S2PP}

* stage shorts, closed in auto-zero: stage 1's gate and stage 2's NMOS gate to their outputs
XS1N X1 SH O1 VSS {S1N}
XS1D X1 SHB X1 VSS {S1D}
XS2N X2N SH O2 VSS {S2N}
XS2P X2N SHB O2 VDD {S2P}

* O2 hold at the replica trip point in power-down
XSHN O2 ENIB VRI VSS {SHN}
XSHP O2 ENI VRI VDD {SHP}
.ends
