set here [file dirname [file normalize [info script]]]
set root [file normalize $here/../..]
source $here/lib.tcl

set design [lay::read_json $root/design/sky130/ringamp.json]
set margin 1.0
set ring_gap 1.8
set channel_gap 0.6

# Starting track counts; lay::run adds tracks to a channel that runs out.
set lower_tracks 16
set core_n_tracks 16
set core_p_tracks 15
set upper_n_tracks 11
set upper_p_tracks 16

lay::run {
    lay::begin ringamp $root/build/layout/sky130/cells

    # Row of transistors; a row that faces up hangs from y, its top edge.
    # A word gap:W leaves W um free.
    proc devices {names x y face} {
        global design
        foreach name $names {
            if {[string match gap:* $name]} {
                set x [expr {$x + [string range $name 4 end]}]
                continue
            }
            set record [dict get $design mos $name]
            set type [dict get $record type]
            set bottom $y
            if {$face eq "up"} {set bottom [expr {$y - [lay::mos_height $type $record $face]}]}
            set box [lay::mos $name $type $record $x $bottom $face]
            set x [expr {[lindex $box 2] + $lay::device_gap}]
        }
        return [expr {$x - $lay::device_gap}]
    }

    # Row in a tap ring whose edge on the channel side is at y
    proc group {kind ring names x y face} {
        global margin
        set inner [expr {$face eq "up" ? $y - $margin : $y + $margin}]
        set right [devices $names [expr {$x + $margin}] $inner $face]
        set placed [lsearch -all -inline -not -glob $names gap:*]
        set box [list $x [expr {[lay::bottom_of $placed] - $margin}] \
                     [expr {$right + $margin}] [expr {[lay::top_of $placed] + $margin}]]
        lay::${kind}_ring $ring {*}$box $face
        return $box
    }

    proc tallest {names face} {
        global design margin
        set height 0.0
        foreach name [lsearch -all -inline -not -glob $names gap:*] {
            set record [dict get $design mos $name]
            set height [expr {max($height, [lay::mos_height [dict get $record type] $record $face])}]
        }
        return [expr {$height + 2 * $margin}]
    }

    proc mim {name x y face} {
        global design
        return [lay::mim $name [dict get $design mim $name] $x $y $face]
    }

    # MIM capacitor whose top edge is at y
    proc mim_below {name x y face} {
        global design
        set height [lindex [lay::mim_size [dict get $design mim $name]] 1]
        return [mim $name $x [expr {$y - $height}] $face]
    }

    proc resistor {name x y face} {
        global design
        set record [dict get $design resistor $name]
        return [lay::resistor $name [dict get $record type] $record $x $y $face]
    }

    proc top {boxes} {
        return [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
    }

    proc right {box} {
        return [lindex $box 2]
    }

    # Input and feedback row
    set unit [dict get $design mim CIN]
    foreach key {type W L} {
        if {[dict get $design mim CF $key] ne [dict get $unit $key]} {
            error "CIN and CF must share one unit, they differ in $key"
        }
    }
    if {[dict get $design mim CIN m] != 4 || [dict get $design mim CF m] != 1} {
        error "the input row is drawn for four CIN units and one CF unit"
    }
    set cap_row [lay::mim_array CAP $unit {{D A A B A A D}} 0.0 0.0 {up}]
    set lower [expr {[lindex $cap_row 3] + 1.4}]

    # Bias NMOS
    # They hang below the lower channel, beside the input row, so that the
    # bias lines stay out of the span of VG.
    set x [expr {[right $cap_row] + $ring_gap}]
    set inner [expr {$lower - $channel_gap - $margin}]
    set right [devices {MNREF MNC1 MNC2 MNC3 MNC4 MNR SBNN SBPN SBNSN SBPSN MRN} \
                   [expr {$x + $margin}] $inner up]

    # Deadzone resistors
    set box [resistor RDZN [expr {$right + 1.0}] [expr {$inner - 1.0}] up]
    set box [resistor RDZP [expr {[lindex $box 2] + 1.0}] [expr {$inner - 1.0}] up]

    set bias_n [list $x [expr {[lay::bottom_of {MNREF MNC1 MNC2 MNC3 MNC4 RDZN RDZP}] - $margin}] \
                    [expr {[lindex $box 2] + $margin}] [expr {$inner + $margin}]]
    lay::ptap_ring BIAS_N {*}$bias_n up

    # Lower channel
    set y [lay::channel LOWER $lower $lower_tracks]

    # Analog core
    # Stages, output branches, their switches and the auto-zero capacitors
    # sit around a pair of channels, NMOS and capacitors hanging below and
    # PMOS standing above in the same columns. CAZ1 drops VG to the lower
    # channel and X1 to the core, its right edge above the last VG plate of
    # the row.
    set caz1 [lay::mim_size [dict get $design mim CAZ1]]
    set core [expr {$y + 1.4 + [lindex $caz1 1] + 1.4}]
    set edge [expr {$core - $channel_gap}]
    set plates [lmap point [lay::resolve CAP.A.top] {lindex $point 0}]
    set x [expr {[tcl::mathfunc::max {*}$plates] + 1.0 - [lindex $caz1 0]}]
    set box [mim_below CAZ1 $x [expr {$core - 1.4}] {up down}]
    set stage1_n [group ptap STAGE1_N {SVGN SVGD S1N S1D M1N MLN1 MENN1} [expr {[right $box] + 1.2}] $edge up]
    set box [mim_below CAZ2 [expr {[right $stage1_n] + 1.2}] [expr {$core - 1.4}] up]
    set stage2_n [group ptap STAGE2_N {S2N M2N MENN2 SHN} [expr {[right $box] + 1.2}] $edge up]
    set box [mim_below CAZP [expr {[right $stage2_n] + 1.2}] [expr {$core - 1.4}] up]
    set box [mim_below CAZN [expr {[right $box] + 1.2}] [expr {$core - 1.4}] up]
    set output_n [group ptap OUTPUT_N {SPN SNN SPSN SNSN MNL MNS MENNO} \
                      [expr {[right $box] + 1.2}] $edge up]

    # VOUT reset switches, the tallest transistors, at the right end
    set switch_n [group ptap SWITCH_N {SVON} [expr {[right $output_n] + $ring_gap}] $edge up]

    set y [lay::channel CORE_N $core $core_n_tracks]
    set y [lay::channel CORE_P $y $core_p_tracks]
    set y [expr {$y + $channel_gap}]
    set stage1_p [group ntap STAGE1_P {M1P MLP1 MENP1} [lindex $stage1_n 0] $y down]
    set stage2_p [group ntap STAGE2_P {S2P M2P MENP2 SHP} \
                      [expr {max([lindex $stage2_n 0], [right $stage1_p] + $ring_gap)}] $y down]
    set box [mim CAZPS [expr {[right $stage2_p] + 1.2}] [expr {$y + 0.8}] down]
    set box [mim CAZNS [expr {[right $box] + 1.2}] [expr {$y + 0.8}] down]
    set output_p [group ntap OUTPUT_P {SPP SNP SPSP SNSP MPL MPS MENPO} \
                      [expr {max([lindex $output_n 0], [right $box] + 1.2)}] $y down]
    set switch_p [group ntap SWITCH_P {SVOP} \
                      [expr {max([lindex $switch_n 0], [right $output_p] + $ring_gap)}] $y down]

    # Logic NMOS
    # The gaps in both logic rows hold the place of the AZ inverter that attempt 4 had, so that
    # every group to their right, and the routing of the analog nets, stay where that attempt's
    # settling figures were taken; those figures move by up to 0.04 % with a small change of the layout.
    set logic_names {
        MI1N MD1N MCD1 MD2N MD3N MCD3 MD4N MI3N MI10N MI11N MG1NA MG1NB MI2N
        MG2NA MG2NB MI4N MG3NA MG3NB MI5N MI6N gap:1.88 MG4NA MG4NB MI12N
        MG5NA MG5NB MI8N MI9N
    }
    set pass_names {MPM1 MPMS1 MPM2 MPMS2 MPRP}
    set sample_names {SPGN}
    set y [expr {[top [list $stage1_p $stage2_p $output_p]] + $ring_gap}]
    set y [expr {$y + max([tallest $logic_names up], [tallest $pass_names up], [tallest $sample_names up])}]
    set logic_n [group ptap LOGIC_N $logic_names 0.0 $y up]

    # VDDA pass device
    set pass [group ntap PASS $pass_names [expr {[right $logic_n] + $ring_gap}] $y up]

    # PG sampling NMOS
    # It sits beside the pass devices rather than with the bias NMOS, so that
    # the held PG stays in the upper channels, clear of VOUT and O1.
    set sample_n [group ptap SAMPLE_N $sample_names [expr {[right $pass] + $ring_gap}] $y up]

    # Upper channels
    # Pins from above and below that share a column would block each other's
    # stubs in one channel, so each row gets a channel of its own and nets
    # that reach both join on a metal4 spine.
    set y [expr {[top [list $logic_n $pass $sample_n $switch_p]] + $channel_gap}]
    set y [lay::channel UPPER_N $y $upper_n_tracks]
    set y [lay::channel UPPER_P $y $upper_p_tracks]
    set y [expr {$y + $channel_gap}]

    # Logic PMOS
    set logic_p [group ntap LOGIC_P {
        MI1P MD1P MD2P MD3P MD4P MI3P MI10P MI11P MG1PA MG1PB MI2P
        MG2PA MG2PB MI4P MG3PA MG3PB MI5P MI6P gap:2.025 MG4PA MG4PB MI12P
        MG5PA MG5PB MI8P MI9P
    } 0.0 $y down]

    # Bias PMOS and MOS capacitors
    set bias_p [group ntap BIAS_P {
        MPB MPC1 MPC2 MPR SBNP SBPP SBNSP SBPSP SPGP MPG MRP CBP CBPS CPG
    } [expr {[lindex $logic_p 2] + $ring_gap}] $y down]
    set caps_n [group ptap CAPS_N {CBN CBNS CDA1 CDA2} [expr {[lindex $bias_p 2] + $ring_gap}] $y down]

    # Signal path
    lay::route VIN {CAP.A.bottom}
    lay::route VG {CAP.A.top CAP.B.top CAZ1.bottom SVGN.d SVGD.d SVGD.s} 1
    lay::route X1 {CAZ1.top M1P.g M1N.g S1N.d S1D.d S1D.s} 1
    lay::route O1 {CAZ2.bottom M1P.d M1N.d S1N.s MLP1.d MLP1.g MLN1.d MLN1.g}
    lay::route X2 {CAZ2.top M2P.g M2N.g S2N.d S2P.d} 1
    lay::route O2 {CAZP.bottom CAZN.bottom CAZPS.bottom CAZNS.bottom M2P.d M2N.d S2N.s S2P.s SHN.d SHP.d}
    lay::route O2P {CAZP.top MPL.g SPN.d SPP.d} 1
    lay::route O2N {CAZN.top MNL.g SNN.d SNP.d} 1
    lay::route O2PS {CAZPS.top MPS.g SPSN.d SPSP.d} 1
    lay::route O2NS {CAZNS.top MNS.g SNSN.d SNSP.d} 1
    lay::route VOUT {CAP.B.bottom MPL.d MPS.d MNS.d MNL.d SVON.d SVOP.d}
    lay::route VCM {SVGN.s SVON.s SVOP.s}
    lay::route S1P {MENP1.d M1P.s MLP1.s}
    lay::route S1N {M1N.s MLN1.s MENN1.d}
    lay::route S2P {MENP2.d M2P.s}
    lay::route S2N {M2N.s MENN2.d}
    lay::route SOP {MENPO.d MPL.s MPS.s}
    lay::route SON {MNS.s MNL.s MENNO.d}

    # Supplies
    lay::route VSS {
        CAP.D
        MI1N.b MI1N.s MD1N.s MD2N.s MD3N.s MD4N.s MCD1.d MCD1.s MCD3.d MCD3.s MI3N.s MI10N.s
        MI11N.s MG1NB.s MI2N.s MG2NB.s MI4N.s MG3NB.s MI5N.s MI6N.s MG4NB.s MI12N.s
        MG5NB.s MI8N.s MI9N.s
        MNREF.b MNREF.s MNC1.s MNC2.s MNC3.s MNC4.s MNR.s MRN.s RDZN.b RDZP.b
        CBN.b CBN.d CBN.s CBNS.d CBNS.s CDA1.d CDA1.s CDA2.d CDA2.s
        MENN1.b MENN1.s MENN2.b MENN2.s MENNO.b MENNO.s
        SVON.b SPGN.b
    }
    lay::route VDD {
        MI1P.b MI1P.s MD1P.s MD2P.s MD3P.s MD4P.s MI3P.s MI10P.s MI11P.s MG1PA.s MG1PB.s
        MI2P.s MG2PA.s MG2PB.s MI4P.s MG3PA.s MG3PB.s MI5P.s MI6P.s MG4PA.s MG4PB.s
        MI12P.s MG5PA.s MG5PB.s MI8P.s MI9P.s
        MPB.b MPB.s MPC1.s MPC2.s MPR.s MPG.s CBP.d CBP.s CBPS.d CBPS.s CPG.d CPG.s
        MPM1.b MPM1.s MPM2.s MPRP.s
        MENP1.b MENP2.b MENPO.b MENPO.s
        SVOP.b
    }
    lay::route VDDA1 {MPMS1.d CDA1.g MENP1.s}
    lay::route VDDA2 {MPMS2.d MPRP.d MRP.s CDA2.g MENP2.s}

    # Reference mirrors
    lay::route IREF {MNREF.d MNREF.g MNC1.g MNC2.g MNC3.g MNC4.g}
    lay::route PB {MNC1.d MPB.d MPB.g MPC1.g MPC2.g}
    lay::route PGD {MNC4.d MPG.d MPG.g SPGN.d SPGP.d}
    lay::route PG {SPGN.s SPGP.s CPG.g MPM1.g MPM2.g MPRP.g} 1
    lay::route PM1 {MPM1.d MPMS1.s}
    lay::route PM2 {MPM2.d MPMS2.s}
    lay::route VRI {MRN.d MRN.g MRP.d MRP.g SHN.s SHP.s}

    # Deadzone strings
    lay::route VGR {MPC1.d MNR.d MNR.g RDZN.r0 SBNSN.d SBNSP.d}
    lay::route VBNG {RDZN.r1 MNC2.d SBNN.d SBNP.d}
    lay::route VGP {MPR.d MPR.g RDZP.r1 MNC3.d SBPSN.d SBPSP.d}
    lay::route VBPG {RDZP.r0 MPC2.d SBPN.d SBPP.d}

    # Held biases
    lay::route VBN {SBNN.s SBNP.s CBN.g SNN.s SNP.s}
    lay::route VBP {SBPN.s SBPP.s CBP.g SPN.s SPP.s}
    lay::route VBNS {SBNSN.s SBNSP.s CBNS.g SNSN.s SNSP.s}
    lay::route VBPS {SBPSN.s SBPSP.s CBPS.g SPSN.s SPSP.s}

    # Phase inputs and delay chain
    lay::route EN {MI1N.g MI1P.g MG2NA.g MG2PA.g}
    lay::route AZ {MG3NA.g MG3PA.g MG4NA.g MG4PA.g MG5NA.g MG5PA.g}
    lay::route ENB {MI1N.d MI1P.d MD1N.g MD1P.g MI10N.g MI10P.g MG1NA.g MG1PA.g}
    lay::route D1 {MD1N.d MD1P.d MD2N.g MD2P.g MCD1.g}
    lay::route D2 {MD2N.d MD2P.d MD3N.g MD3P.g}
    lay::route D3 {MD3N.d MD3P.d MD4N.g MD4P.g MCD3.g}
    lay::route END {MD4N.d MD4P.d MI3N.g MI3P.g MG1NB.g MG1PB.g}
    lay::route ENDB {MI3N.d MI3P.d MG2NB.g MG2PB.g MG3NB.g MG3PB.g}

    # Output stage enable
    lay::route ENO {MI10N.d MI10P.d MI11N.g MI11P.g MENNO.g}
    lay::route ENOB {MI11N.d MI11P.d MENPO.g}

    # Stage enable
    lay::route G1M {MG1NA.s MG1NB.d}
    lay::route ENI {MG1NA.d MG1PA.d MG1PB.d MI2N.g MI2P.g MG4NB.g MG4PB.g MG5NB.g MG5PB.g MENN1.g MENN2.g SHP.g}
    lay::route ENIB {MI2N.d MI2P.d MPMS1.g MPMS2.g MENP1.g MENP2.g SHN.g}

    # Bias sampling
    lay::route G2M {MG2NA.s MG2NB.d}
    lay::route BENB {MG2NA.d MG2PA.d MG2PB.d MI4N.g MI4P.g SBNP.g SBPP.g SBNSP.g SBPSP.g}
    lay::route BEN {MI4N.d MI4P.d SBNN.g SBPN.g SBNSN.g SBPSN.g}

    # Auto-zero
    lay::route G3M {MG3NA.s MG3NB.d}
    lay::route AZNB {MG3NA.d MG3PA.d MG3PB.d MI5N.g MI5P.g}
    lay::route AZI {MI5N.d MI5P.d MI6N.g MI6P.g SVGN.g SVON.g SPN.g SNN.g SPSN.g SNSN.g}
    lay::route AZIB {MI6N.d MI6P.d SVGD.g SVOP.g SPP.g SNP.g SPSP.g SNSP.g}

    # Pass gate sampling
    lay::route G4M {MG4NA.s MG4NB.d}
    lay::route PGSB {MG4NA.d MG4PA.d MG4PB.d MI12N.g MI12P.g SPGP.g}
    lay::route PGS {MI12N.d MI12P.d SPGN.g}

    # Stage shorts
    lay::route G5M {MG5NA.s MG5NB.d}
    lay::route SHX {MG5NA.d MG5PA.d MG5PB.d MI8N.g MI8P.g}
    lay::route SH {MI8N.d MI8P.d MI9N.g MI9P.g S1N.g S2N.g}
    lay::route SHB {MI9N.d MI9P.d S1D.g S2P.g}

    # Ports
    set index 1
    foreach net {VDD VSS VIN VOUT VCM IREF EN AZ} {
        lay::port $net $index
        incr index
    }

    lay::write $root/build/layout/sky130/ringamp.gds
}
