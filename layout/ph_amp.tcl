# ph_amp layout

set top ph_amp
set root [file normalize [file join [file dirname [info script]] ..]]

# Rows, bottom up: name kind body {left half, outer unit first} {centre} {tracks, bottom up}
# A unit is NAME (every finger), NAME* (every device so named, in turn), NAME/k (k fingers),
# ~NAME/k (k dummy fingers of NAME's size) or NAME:n (a resistor in n legs, one or an even
# number). The right half is the left half mirrored, each device replaced by its twin. Units
# after a bar are capacitors laid over the row, with their pins up among its own. Kind cap- draws
# capacitors with their pins down. A track a|b puts a on the left and b on the right of one line.
set rows {
    res    res  vss   {RZ1:1 | CC1} {RV1:12 RD1:12 RV2:12 RM:1 RV3:12 RD2:12 RV4:12 | CMA CCA CCB CMB}
                      {outp|outn xota_zp|xota_zn xota_xp|xota_xn vcref xcmfb_cz vcmfb xcmfb_xr vtail
                       xcmfb_rv2|xcmfb_rv3 xcmfb_vr vss vdd xcmfb_dl xcmfb_dm xcmfb_p1c}
    out    n    vss   {~M3/1 MR1 M3/2 M4/2}
                      {MNI5 MNA0 MNB0 MNA1 MNB1 MNA2 MNB2 MNI1 MNI2 MNI3 MX MNO1 MNO2 MNI4 MNA3 MNB3 MNA4 MNB4 MNAH MNBH MNI6}
                      {rp|rn outp|outn outn|outp xota_xp|xota_xn xota_xn|xota_xp xcmfb_xr|vcref p1
                       t0|t1|xdac_c1|xdac_c2|xcmfb_p1c|xdac_b3|xdac_c4
                       xdac_b0|xdac_b1|xdac_b2|xcmfb_p1d|t3|t4|th
                       xdac_c0|t2|xcmfb_ref|xdac_c3|xdac_bh xdac_b4|xdac_ch xcmfb_p1b xcmfb_late xcmfb_dl xcmfb_dlb xcmfb_dlc xcmfb_na1 p2}
    logic  p    vdd   {}
                      {MCD1 MPI5 MPA0 MPB0 MPA1 MPB1 MPA2 MPB2 MPI1 MPI2 MPI3 S1 S3 S4 S2 MPO1 MPO2 MPI4 MPA3 MPB3 MPA4 MPB4 MPAH MPBH MPI6 MCD2}
                      {xcmfb_dlb xcmfb_dlc p1 xcmfb_p1b xcmfb_dl xcmfb_p1c xcmfb_ref xdac_b0|xdac_b1|xdac_b2|xcmfb_p1d
                       t0|xdac_c0|xdac_c1|xdac_c2|xdac_c3|xdac_b4|xdac_ch t1|t2|vcref vtref vdd xcmfb_sa|t3|t4|th
                       xcmfb_sb|xdac_b3|xdac_c4|xdac_bh vcmfb vtail p2 xcmfb_late}
    unit1  p    vdd   {} {~MU0/1 MU4/1 MU3/1 MU4/1 MU2/1 MU4/1 MU4/1 MU2/1 MU4/1 MU3/1 MU4/1 ~MU0/1}
                      {vbdac xdac_u2 xdac_u3 xdac_u4}
    unit2  p    vdd   {} {~MU0/1 MU3/1 MU4/1 MU1/1 MU4/1 MU3/1 MU3/1 MU4/1 MU1/1 MU4/1 MU3/1 ~MU0/1}
                      {vbdac xdac_u1 xdac_u3 xdac_u4}
    unit3  p    vdd   {} {~MU0/1 MU4/1 MU3/1 MU4/1 MUH1 MU0 MUH2 MU4/1 MU3/1 MU4/1 ~MU0/1}
                      {vbdac xdac_uh1 xdac_uh xdac_u0 xdac_u3 xdac_u4}
    unit4  p    vdd   {} {~MU0/1 MU4/1 MU2/1 MRD* MU2/1 MU4/1 ~MU0/1}
                      {vbdac xcmfb_rf xdac_u2 xdac_u4}
    steer  p    vdd   {~MSP4/1 MSP4 MSP3 MSP2 MSP1 MSP0 MSPH} {}
                      {fp|fn vdd xdac_b4 xdac_b3|xdac_c3 xdac_b0|xdac_ch xdac_c0|xdac_c4 xdac_b1|xdac_bh xdac_c1
                       xdac_b2|xdac_c2 xdac_u4 xdac_u3 xdac_u2 xdac_u1 xdac_u0 xdac_uh}
    tail1  p    vdd   {~MT/1} {MRT1/2 MRT2/2 MT/2 MT/2 MRT2/2 MRT1/2}
                      {vtail vtref vbp xcmfb_rt1 xcmfb_rt2}
    tail2  p    vdd   {~MT/1} {MRT3/2 MRT4/2 MT/2 MT/2 MRT4/2 MRT3/2}
                      {vtail vbp xcmfb_rt2 xcmfb_rt3}
    guard  ring vss   {} {} {}
    rep    p    vtref {~M1/1} {MRI1 MRI2 MRI3 MRI4}
                      {vtref xcmfb_vr xcmfb_ri1|xcmfb_ri3 xcmfb_ri2 xcmfb_rf}
    pair   p    vtail {~M1/1 M1/2 M2/2 M2/2 M1/2} {}
                      {vss fp inp inn fn vss vtail}
    guard  ring vss   {} {} {}
    sink1  n    vss   {~MS1/1 MS1/1 MS2/1} {MRS1/2 MRS2/2 MRS3/2 MRS4/2}
                      {fp|fn fn|fp vbn xcmfb_rs1|xcmfb_rs3 xcmfb_rs2 xcmfb_rf}
    sink2  n    vss   {~MS1/1 MS2/1 MS1/1} {MRS1/2 MRS2/2 MRS3/2 MRS4/2}
                      {fp|fn fn|fp vbn xcmfb_rs1 xcmfb_rs2 xcmfb_rs3 xcmfb_rf}
    cmf1   n    vss   {~MF1/1 MF1/1 MF2/1} {MRF1 MRF2}
                      {fp|fn fn|fp vcmfb vcref vdd xcmfb_rfc1|xcmfb_rfc2}
    cmf2   n    vss   {~MF1/1 MF2/1 MF1/1} {MRF3 MRF4}
                      {fp|fn fn|fp vcmfb vcref vdd xcmfb_rfc3|xcmfb_rf xcmfb_rfc2}
    casc   n    vss   {~MC1/1 MC1/2 MC2/2 MC1/2 MC2/2} {MRC1 MRC2 MRC3 MRC4}
                      {xota_xp|xota_xn xota_xn|xota_xp fp|fn fn|fp vbnc xcmfb_rc1|xcmfb_rc3 xcmfb_xr|xcmfb_rf
                       xcmfb_rc2}
    top1   p    vdd   {~ML1/1 ML1/1 ML2/1} {MRL1 MRL2}
                      {xota_lp|xota_ln xota_ln|xota_lp vbp xcmfb_rl1|xcmfb_rl2 xcmfb_lr}
    top2   p    vdd   {~ML1/1 ML2/1 ML1/1} {MRL4 MRL3}
                      {xota_lp|xota_ln xota_ln|xota_lp vbp xcmfb_rl3 xcmfb_rl2}
    load   p    vdd   {~MP3/1 MP3/2 MP4/2 MP3/2 MLC1/1 MLC2/1 MLC1/1 MLC2/1}
                      {MRLC1 MRLC2 MXL MRLC3 MRLC4}
                      {vbpc vdd outp xota_xp xota_lp xota_ln xota_xn outn vdd vbp xcmfb_rlc1|xcmfb_rlc3
                       xcmfb_rlc2|xcmfb_lr xcmfb_xr|vcref}
    cr     cap- -     {CR1} {CSA CSB}
                      {xcmfb_sa xcmfb_sb vdd xota_xp|xota_xn rp|rn}
}

# Net trunks on metal4, x in um from the axis; a paired net's twin takes the mirror places
# The vdd trunks shield the paired trunks from the single nets outside them.
set trunks {
    xcmfb_sa -34.0  xcmfb_sb -33.2  vtail 35.6  vcmfb 34.8  vbp 34.0  vtref 33.2  vbn 33.2
    vdd {-32.4 32.4}  xota_xp {-31.6 27.6}  rp -30.8  fp {-30.0 25.2}  outp {-29.2 26.8}
    xota_lp {-28.4 26.0}  inp {-24.4 23.6}  vbdac -18.0
    xdac_u4 17.0  xdac_u3 17.8  xdac_u2 18.6  xdac_u1 19.4  xdac_u0 20.2  xdac_uh 21.0
    xcmfb_rt2 14.6  xcmfb_rl2 13.6  xcmfb_rfc2 11.6  xcmfb_lr 9.5  xcmfb_rs3 9.1  xcmfb_rc2 6.8
    xcmfb_rs2 4.76  xcmfb_rf 4.0  xcmfb_vr 2.2  vcref 1.0  xcmfb_cz -1.0  xcmfb_xr -2.0
    xcmfb_rs1 -4.76  xcmfb_late 3.0  p1 -6.2  xcmfb_dl -3.4  p2 5.5  xcmfb_dlb -2.7  xcmfb_dlc 6.2  xcmfb_p1b -5.3  xcmfb_p1c -1.1  xcmfb_p1d -0.25  xcmfb_ref 4.75
    t0 -15.45  t1 -12.0  t2 -9.25  t3 8.05  t4 11.0  th 13.95
    xdac_b0 -14.2  xdac_b1 -11.25  xdac_b2 -8.3  xdac_b3 8.8  xdac_b4 11.75  xdac_bh 14.7
    xdac_c0 -12.95  xdac_c1 -10.0  xdac_c2 -7.05  xdac_c3 9.55  xdac_c4 12.5  xdac_ch 15.45
}

# Paired nets, p side first
set pairs {
    inp inn outp outn fp fn rp rn
    xota_xp xota_xn xota_lp xota_ln xota_zp xota_zn
    xdac_b0 xdac_c0 xdac_b1 xdac_c1 xdac_b2 xdac_c2 xdac_b3 xdac_c3 xdac_b4 xdac_c4 xdac_ch xdac_bh
}

# Spacing in internal units of 5 nm
# Resistors stand wider apart, because the kit's implant reaches 0.46 um past the poly and two
# implants need 0.84 um.
foreach {name value} {gap 130 capgap 300 resgap 360 clear 60 pitch 130 drop 40 railw 400} {
    set $name $value
}

# Stop unless a condition holds in the caller
proc require {test message} {
    if {![uplevel 1 [list expr $test]]} {
        error "ph_amp: $message"
    }
}

# Read the hierarchy and every device from the schematics
proc read_spice {path cells} {
    set fh [open $path]
    set text [string tolower [regsub -all {\n\s*\+} [read $fh] " "]]
    close $fh
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set name [lindex $words 1]
            dict set cells $name [dict create ports [lrange $words 2 end] body {}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [regexp {^\s*[^.*\s]} $line]} {
            dict with cells $name {lappend body $words}
        }
    }
    return $cells
}

proc parse_element {words} {
    set nets [lsearch -all -inline -not $words *=*]
    set params [string map {= " "} [lsearch -all -inline $words *=*]]
    return [list [lindex $nets 0] [lrange $nets 1 end-1] [lindex $nets end] $params]
}

proc read_devices {} {
    global root top ports device
    set cells {}
    foreach name [list $top ph_ota ph_cmfb ph_trimdac] {
        set cells [read_spice $root/circuits/$name.sp $cells]
    }
    set ports [dict get $cells $top ports]
    foreach words [dict get $cells $top body] {
        lassign [parse_element $words] inst nets sub
        require {[dict exists $cells $sub]} "$inst instantiates $sub, which no circuit file defines"
        set map {}
        foreach port [dict get $cells $sub ports] net $nets {
            dict set map $port $net
        }
        foreach element [dict get $cells $sub body] {
            lassign [parse_element $element] name local model params
            set flat [lmap net $local {expr {[dict exists $map $net] ? [dict get $map $net] : "${inst}_$net"}}]
            set key [string toupper [string range $name 1 end]]
            require {![info exists device($key)]} "two devices are named $key"
            set params [dict merge {w 0.35 nf 1} $params]
            set device($key) [dict create model [regsub {^sky130_fd_pr__} $model {}] \
                w [dict get $params w] l [dict get $params l] nf [dict get $params nf] nets $flat]
        }
    }
}

# Snap a length in um to the grid
proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# Place a via with the kit's enclosures, each layer as half width and height
proc via {cut x y} {
    foreach {layer dx dy} [dict get {
        via1 {metal1 36 26 metal2 26 36 via1 26 26}
        via2 {metal2 28 38 metal3 38 33 via2 28 28}
        via3 {metal3 42 33 metal4 33 33 via3 32 32}
    } $cut] {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

# Measure one layer inside a region of the loaded cell
proc extent {layer {region {-200000 -200000 200000 200000}}} {
    select clear
    box {*}$region
    select area $layer
    set bbox [select bbox]
    select clear
    return $bbox
}

# Generate a kit device once for each parameter set and measure it
proc generate {model params} {
    global cells top
    set key [list $model {*}$params]
    if {[info exists cells($key)]} {return $cells($key)}
    box -400000 -400000 -400000 -400000
    magic::gencell sky130::sky130_fd_pr__$model probe {*}$params
    set cell [instance list celldef probe]
    select cell probe
    delete
    load $cell
    set info [dict create cell $cell]
    switch -glob $model {
        pfet* - nfet* {
            set diff [extent [expr {[string match p* $model] ? "pdiff" : "ndiff"}]]
            dict set info body $diff
            dict set info gate [extent metal1 [list -200000 [expr {[lindex $diff 3] + 1}] 200000 200000]]
            dict set info poly [extent poly]
        }
        res* {
            select top cell
            dict set info body [box values]
            # a straight resistor has a contact at either end, a snake both at the bottom
            if {[dict get $params nx] == 1} {
                set halves {{-200000 -200000 200000 0} {-200000 0 200000 200000}}
            } else {
                set halves {{-200000 -200000 0 0} {0 -200000 200000 0}}
            }
            dict set info ends [lmap region $halves {extent xpolycontact $region}]
        }
        cap* {
            dict set info body [extent metal3]
            dict set info plate [extent mimcapcontact]
        }
    }
    load $top
    set cells($key) $info
    return $info
}

# Parse one unit of the table into device, fingers, dummy flag and generator parameters
set used {}
proc unit {text} {
    global device used
    set dummy [string match ~* $text]
    set legs ""
    lassign [split [string trimleft $text ~] /] name fingers
    lassign [split $name :] name legs
    require {[info exists device($name)]} "the table places $name, which is not in the schematic"
    dict with device($name) {}
    switch -glob $model {
        pfet* - nfet* {
            set fingers [expr {$fingers eq "" ? $nf : $fingers}]
            set wf [expr {[grid [expr {double($w) / $nf}]] / 200.0}]
            set params [list w $wf l $l nf $fingers guard 0 topc 1 botc 0 full_metal 1]
        }
        res* {
            require {$legs eq "1" || $legs ne "" && $legs % 2 == 0} "resistor $name needs one leg or an even number"
            set fingers 1
            set params [list w $w l [expr {double($l) / $legs}] nx $legs snake [expr {$legs > 1}] guard 0 full_metal 1]
        }
        cap* {
            set fingers 1
            set params [list w $w l $l]
        }
    }
    if {!$dummy} {dict incr used $name $fingers}
    return [list $name $model $params $fingers $dummy]
}

# Twin of a device: the one with the same size whose nets are the mirrored nets
proc twin {name} {
    global device mirror
    set want [lmap net [dict get $device($name) nets] {expr {[info exists mirror($net)] ? $mirror($net) : $net}}]
    set found {}
    foreach other [array names device] {
        if {[dict get $device($other) nets] eq $want && $other ne $name
            && [dict remove $device($other) nets] eq [dict remove $device($name) nets]} {
            lappend found $other
        }
    }
    require {[llength $found] == 1} "$name has no single twin with nets $want"
    return [lindex $found 0]
}

# Draw one placed MOS unit and return its pins as net x y
proc mos_unit {name info fingers dummy rail cx cy flip ringy} {
    global device
    lassign [dict get $info body] dx0 dy0 dx1 dy1
    lassign [dict get $info gate] gx0 gy0 gx1 gy1
    set step [expr {($dx1 - $dx0 - 58) / $fingers}]
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend strips [expr {$cx + $flip * ($dx0 + 29 + $i * $step)}]
    }
    lassign [lmap v [list $dy0 $dy1 $gy0 $gy1] {expr {$cy + $v}}] dy0 dy1 gy0 gy1
    if {$dummy} {
        rect metal1 [expr {[lindex $strips 0] - $flip * 23}] [expr {$dy1 - 40}] \
            [expr {[lindex $strips end] + $flip * 23}] $gy1
        foreach x $strips {
            rect metal1 [expr {$x - 23}] $ringy [expr {$x + 23}] $dy0
        }
        return {}
    }
    lassign [dict get $device($name) nets] d g s b
    if {$d eq $rail && $s ne $rail} {
        lassign [list $s $d] d s
    }

    # strap the gates and take them out on the outer side
    set xg [expr {[lindex $strips 0] - $flip * 90}]
    set gc [expr {($gy0 + $gy1) / 2}]
    rect metal1 [expr {$xg - $flip * 36}] $gy0 [expr {$cx + $flip * $gx1}] $gy1
    via via1 $xg $gc
    set pins [list $g $xg $gc]

    # strap the odd strips at the top
    set odd [lmap {x other} [lrange $strips 1 end] {set x}]
    set even [lmap {x other} $strips {set x}]
    foreach x $odd {via via1 $x [expr {$dy1 - 36}]}
    rect metal2 [expr {[lindex $odd 0] - $flip * 26}] [expr {$dy1 - 72}] \
        [expr {[lindex $odd end] + $flip * 26}] $dy1
    lappend pins $d [lindex $odd end] [expr {$dy1 - 36}]

    # tie the even strips to the rail, or strap them at the bottom
    if {$s eq $rail} {
        foreach x $even {
            rect metal1 [expr {$x - 23}] $ringy [expr {$x + 23}] $dy0
        }
        return $pins
    }
    require {[llength $even] < 2 || $dy1 - $dy0 >= 172} "$name is too narrow for two straps"
    foreach x $even {via via1 $x [expr {$dy0 + 36}]}
    rect metal2 [expr {[lindex $even 0] - $flip * 26}] $dy0 \
        [expr {[lindex $even end] + $flip * 26}] [expr {$dy0 + 72}]
    return [lappend pins $s [lindex $even 0] [expr {$dy0 + 36}]]
}

# Draw one placed resistor, its ends at the top
# The kit's snake has no first metal on its contacts, so it is added here. A straight
# resistor's lower end comes up on metal1 beside its body.
proc res_unit {name info cx cy flip} {
    global device
    lassign [dict get $info ends] first second
    set top [expr {$cy - min([lindex $first 1], [lindex $second 1])}]
    set straight [expr {[lindex $first 1] != [lindex $second 1]}]
    set pins {}
    foreach end [list $first $second] net [lrange [dict get $device($name) nets] 0 1] {
        lassign $end x0 y0 x1 y1
        set x [expr {$cx + $flip * ($x0 + $x1) / 2}]
        set ya [expr {$cy - $y1}]
        set yb [expr {$cy - $y0}]
        if {!$straight} {
            rect metal1 [expr {$x - 25}] [expr {$ya + 5}] [expr {$x + 25}] [expr {$yb - 5}]
            rect viali [expr {$x - 19}] [expr {$ya + 17}] [expr {$x + 19}] [expr {$yb - 18}]
        } elseif {$yb < $top} {
            set xj [expr {$x - $flip * 100}]
            rect metal1 $x [expr {$ya + 5}] $xj [expr {$ya + 51}]
            rect metal1 [expr {$xj - 23}] [expr {$ya + 5}] [expr {$xj + 23}] [expr {$top - 45}]
            set x $xj
        }
        via via1 $x [expr {$top - 45}]
        lappend pins $net $x [expr {$top - 45}]
    }
    return $pins
}

# Draw the pin stacks of one placed capacitor, up or down
# The stacks stay 1.5 um out from the bottom plate, because capm.11 wants 1.34 um between the
# MIM and unrelated metal3.
proc cap_unit {name info cx cy flip sign} {
    global device
    lassign [dict get $device($name) nets] a b
    lassign [dict get $info body] rx0 ry0 rx1 ry1
    lassign [dict get $info plate] px0 py0 px1 py1
    set x [expr {$cx + $flip * ($px0 + $px1) / 2}]
    set xb [expr {$cx + $flip * ($rx1 - 100)}]
    set inner [expr {$cy + ($sign > 0 ? $py1 - 100 : $py0 + 100)}]
    set edge [expr {$cy + ($sign > 0 ? $ry1 : $ry0)}]
    set far [expr {$edge + $sign * 400}]
    set mid [expr {$edge + $sign * 350}]
    rect metal4 [expr {$x - 50}] $inner [expr {$x + 50}] $far
    rect metal3 [expr {$x - 50}] [expr {$edge + $sign * 300}] [expr {$x + 50}] $far
    via via3 $x $mid
    via via2 $x $mid
    rect metal3 [expr {$xb - 50}] $edge [expr {$xb + 50}] $far
    via via2 $xb $mid
    return [list $a $x $mid $b $xb $mid]
}

# Paint a tap ring on its centre line, with its first metal
proc ring {type x0 y0 x1 y1} {
    foreach {a b c d} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1 $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1] {
        set ex [expr {$a == $c ? 0 : 80}]
        set ey [expr {$a == $c ? 40 : 0}]
        rect ${type}subdiff [expr {$a - 17}] [expr {$b - 17}] [expr {$c + 17}] [expr {$d + 17}]
        rect locali [expr {$a - 17}] [expr {$b - 17}] [expr {$c + 17}] [expr {$d + 17}]
        foreach layer [list ${type}subdiffcont viali] {
            rect $layer [expr {$a - 17 + $ex}] [expr {$b - 17 + $ey}] [expr {$c + 17 - $ex}] [expr {$d + 17 - $ey}]
        }
        rect metal1 [expr {$a - 23}] [expr {$b - 23}] [expr {$c + 23}] [expr {$d + 23}]
    }
}

# Measure one unit's footprint
proc measure {text} {
    set item [unit $text]
    lassign $item name model params
    lassign [dict get [generate $model $params] body] b0 b1 b2 b3
    return [concat $item [expr {$b2 - $b0}]]
}

# Lay out one row from the axis outwards, returning units as
# name model params fingers dummy x0 x1 flip, footprint edges in internal units
proc lay_row {kind side centre} {
    global gap capgap resgap device
    set space [expr {[string match cap* $kind] ? $capgap : $kind eq "res" ? $resgap : $gap}]
    set inner {}
    foreach text $centre {
        set found [expr {[string match *\\* $text] ? [lsort -dictionary [array names device $text]] : [list $text]}]
        require {[llength $found]} "the table places $text, which matches no device"
        lappend inner {*}[lmap name $found {measure $name}]
    }
    set outer [lmap text $side {measure $text}]
    set half [expr {[llength $inner] / 2}]
    set result {}
    set start [expr {$space / 2}]
    if {[llength $inner] % 2} {
        set item [lindex $inner $half]
        set width [lindex $item end]
        set width [expr {$width + $width % 2}]
        lappend result [concat [lrange $item 0 4] [expr {-$width / 2}] [expr {$width / 2}] 1]
        set start [expr {$width / 2 + $space}]
    }

    # pair each unit left of the axis with its mirror
    set left [lreverse [concat $outer [lrange $inner 0 [expr {$half - 1}]]]]
    set right [lrange $inner end-[expr {$half - 1}] end]
    foreach item [lreverse $outer] text [lreverse $side] {
        lassign $item name model params fingers dummy
        lappend right [expr {$dummy ? $item : [measure [string map [list $name [twin $name]] $text]]}]
    }
    foreach item $left other $right {
        set width [lindex $item end]
        require {[lindex $other end] == $width} "[lindex $other 0] is not as wide as its mirror [lindex $item 0]"
        set x1 [expr {-$start}]
        set x0 [expr {$x1 - $width}]
        lappend result [concat [lrange $item 0 4] $x0 $x1 1]
        lappend result [concat [lrange $other 0 4] [expr {-$x1}] [expr {-$x0}] -1]
        set start [expr {$start + $width + $space}]
    }
    return [lsort -integer -index 5 $result]
}

# Place one unit's cell, mirrored on the right
proc place {item cy mirrored} {
    lassign $item name model params fingers dummy x0 x1 flip
    set info [generate $model $params]
    set b0 [lindex [dict get $info body] 0]
    set cx [expr {$flip > 0 ? $x0 - $b0 : $x1 + $b0}]
    box $cx $cy $cx $cy
    getcell [dict get $info cell] [lindex $mirrored [expr {$flip < 0}]] child 0 0
    return $cx
}

# Read the schematic
puts "ph_amp: reading the schematics"
read_devices
array set mirror [concat $pairs [lreverse $pairs]]
load $top -force
units internal
snap internal

# Place the rows bottom up
# A rail may run under the tracks of the row below, which carry no metal1.
puts "ph_amp: placing [expr {[llength $rows] / 6}] rows"
lassign {0 0 0 0} y low floor extent
set rails {}
set segments {}
foreach {row kind body side centre tracks} $rows {
    if {$kind eq "ring"} {
        if {![info exists guard]} {
            set y [expr {max($low, $floor - $railw - 54)}]
            set guard [expr {$y + $railw - 23}]
            lappend rails [list vss $y [expr {$y + $railw}]]
            set y [expr {$y + $railw + 200}]
            set guardx 0
        } else {
            set gx [expr {$guardx + 150}]
            ring p [expr {-$gx}] $guard $gx [expr {$y + 60}]
            set extent [expr {max($extent, $gx + 23)}]
            set y [expr {$y + 200}]
            set low $y
            unset guard
        }
        continue
    }

    # split off the capacitors laid over the row
    set over {}
    if {"|" in $side} {
        set over [lay_row cap+ [lrange $side [lsearch $side |]+1 end] [lrange $centre [lsearch $centre |]+1 end]]
        set side [lrange $side 0 [lsearch $side |]-1]
        set centre [lrange $centre 0 [lsearch $centre |]-1]
    }
    set units [lay_row $kind $side $centre]

    # find the rail, the ring and the bottom of the units
    if {$kind eq "cap-"} {
        set base $y
        set y [expr {$y + 550 + ([llength $tracks] - 1) * $pitch}]
    }
    set supply [expr {$body in {vdd vss}}]
    set rb [expr {$y + 60}]
    if {$supply} {
        set y [expr {max($low, $floor - $railw - 54 - ($kind eq "res" ? $clear : 0))}]
        set rb [expr {$y + $railw - 23}]
        lappend rails [list $body $y [expr {$y + $railw}]]
    }
    set bottom [expr {$rb + 17 + $clear + ($kind eq "res" ? $clear : 0)}]

    # place the units
    set rt $bottom
    set rx 0
    set pins {}
    foreach item $units {
        lassign $item name model params fingers dummy x0 x1 flip
        set info [generate $model $params]
        lassign [dict get $info body] b0 b1 b2 b3
        switch $kind {
            res {
                set cy [expr {$bottom + $b3}]
                set cx [place $item $cy {v 180}]
                lappend pins {*}[res_unit $name $info $cx $cy $flip]
                set rt [expr {max($rt, $cy - $b1)}]
            }
            cap- {
                set cy [expr {$y - $b1}]
                set cx [place $item $cy {0 h}]
                lappend pins {*}[cap_unit $name $info $cx $cy $flip -1]
                set rt [expr {max($rt, $cy + $b3)}]
            }
            default {
                set cy [expr {$bottom - $b1}]
                set cx [place $item $cy {0 h}]
                lappend pins {*}[mos_unit $name $info $fingers $dummy $body $cx $cy $flip $rb]
                set rt [expr {max($rt, $cy + max($b3, [lindex [dict get $info gate] 3], [lindex [dict get $info poly] 3]))}]
            }
        }
        set rx [expr {max($rx, abs($x0), abs($x1))}]
    }

    # paint the ring, and the well of a PMOS row
    if {$kind eq "cap-"} {
        set rx [expr {$rx + 100}]
    } else {
        set rx [expr {$rx + 130 + $clear}]
        set rt [expr {$rt + $clear + 17 + ($kind eq "res" ? $clear : 0)}]
        ring [expr {$kind eq "p" ? "n" : "p"}] [expr {-$rx}] $rb $rx $rt
        if {$kind eq "p"} {
            rect nwell [expr {-$rx - 60}] [expr {$rb - 60}] [expr {$rx + 60}] [expr {$rt + 60}]
            set rx [expr {$rx + 60}]
        }
        if {!$supply} {
            foreach x [list [expr {-$rx + 100}] [expr {$rx - 100}]] {
                via via1 $x $rt
                lappend pins $body $x $rt
            }
        }
        set base [expr {$rt + 43}]
    }
    set extent [expr {max($extent, $rx + 23)}]
    if {[info exists guard]} {
        set guardx [expr {max($guardx, $rx)}]
    }

    # lay the capacitors over the row
    foreach item $over {
        lassign $item name model params fingers dummy x0 x1 flip
        set info [generate $model $params]
        set cy [expr {$rt - 410 - [lindex [dict get $info body] 3]}]
        lappend pins {*}[cap_unit $name $info [place $item $cy {0 h}] $cy $flip 1]
        set extent [expr {max($extent, abs($x0) + 123, abs($x1) + 123)}]
    }

    # check that no two pins of different nets come too close
    set sorted [lsort -integer -index 1 [lmap {net x py} $pins {list $net $x $py}]]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        require {[lindex $a 0] eq [lindex $b 0] || [lindex $b 1] - [lindex $a 1] >= 86} \
            "row $row has pins of [lindex $a 0] and [lindex $b 0] at x [lindex $a 1] and [lindex $b 1]"
    }

    # give each track its line
    set netsin [lsort -unique [lmap {net x py} $pins {set net}]]
    set lines {}
    set occurs {}
    foreach entry $tracks {
        set index [llength $lines]
        lappend lines [expr {$base + 50 + $index * $pitch}]
        set order 0
        foreach net [split $entry |] {
            dict lappend occurs $net [list $index $order [expr {[llength [split $entry |]] > 1}]]
            incr order
        }
    }
    dict for {net list} $occurs {
        require {[llength $list] <= 2} "row $row has $net on more than two tracks"
        require {$net in $netsin || $net in $ports} "row $row has a track for $net, which has no pin there"
    }

    # drop each pin to its track, the left one of two if the pin is left of the axis
    # A short drop takes the via's width, to leave no notch between the two pads.
    set taken {}
    foreach {net x py} $pins {
        require {[dict exists $occurs $net]} "row $row has no track for $net"
        set list [lsort -integer -index 1 [dict get $occurs $net]]
        set pick [lindex $list [expr {[llength $list] > 1 && $x > 0}]]
        set line [lindex $lines [lindex $pick 0]]
        set half [expr {abs($line - $py) < 150 ? 28 : $drop / 2}]
        rect metal2 [expr {$x - $half}] $py [expr {$x + $half}] $line
        via via2 $x $line
        dict lappend taken [list $net {*}$pick] $x
    }
    dict for {net list} $occurs {
        foreach pick $list {
            lassign $pick index order shared
            set xs [expr {[dict exists $taken [list $net {*}$pick]] ? [dict get $taken [list $net {*}$pick]] : {}}]
            require {[llength $xs] || $net ni $netsin} "row $row has a track for $net with no pin on its side"
            lappend segments [list $row $net [lindex $lines $index] $order [expr {$shared || [llength $list] > 1}] $xs]
        }
    }
    if {$kind eq "cap-"} {
        set y [expr {$rt + 60}]
        set low $y
    } else {
        set y [expr {[lindex $lines end] + 80}]
        set low [expr {$rt + 60}]
        set floor [expr {[lindex $lines end] + 66}]
    }
    puts "ph_amp: row $row, [llength $units] units, [expr {2 * $rx / 200.0}] um wide,\
        up to [expr {$y / 200.0}] um, [llength $tracks] tracks"
}

# Check that the table places every finger of every device
set wrong {}
foreach name [lsort [array names device]] {
    set want [expr {[string match *fet* [dict get $device($name) model]] ? [dict get $device($name) nf] : 1}]
    set have [expr {[dict exists $used $name] ? [dict get $used $name] : 0}]
    lappend wrong {*}[expr {$have == $want ? {} : [list "$name $have of $want"]}]
}
require {![llength $wrong]} "devices not placed as in the schematic: [join $wrong {, }]"

# Find the trunks each track reaches
# A track shared by two nets, or one of a net's two in a row, goes to its own side's trunk only.
foreach x [concat {*}[dict values $trunks]] {
    set extent [expr {max($extent, abs([grid $x]) + 100)}]
}
set spine(vdd) [list [expr {$extent + 100}] [expr {$extent + 500}]]
set spine(vss) [list [expr {$extent + 600}] [expr {$extent + 1000}]]
set count {}
foreach segment $segments {dict incr count [lindex $segment 1]}
set reach {}
foreach segment $segments {
    lassign $segment row net line order shared xs
    set supply [expr {$net in {vdd vss}}]
    set places {}
    if {[dict exists $trunks $net]} {
        set places [lmap x [dict get $trunks $net] {grid $x}]
    } elseif {[info exists mirror($net)] && [dict exists $trunks $mirror($net)]} {
        set places [lmap x [dict get $trunks $mirror($net)] {expr {-[grid $x]}}]
    } elseif {[dict get $count $net] > 1 && !$supply} {
        error "ph_amp: $net has several tracks and no trunk"
    }
    if {$shared && [llength $places] > 1 && !$supply} {
        set places [expr {$order ? [tcl::mathfunc::max {*}$places] : [tcl::mathfunc::min {*}$places]}]
    }
    if {[dict get $count $net] < 2 && !$supply} {
        set places {}
    }
    lappend reach $places
}

# Check that each net's tracks join up through its trunks
foreach net [lsort -unique [dict keys $count]] {
    set groups [lmap segment $segments places $reach {
        expr {[lindex $segment 1] eq $net && [llength $places] ? $places : [continue]}
    }]
    set done [lindex $groups 0]
    foreach pass $groups {
        foreach group $groups {
            if {[llength [lmap x $group {expr {$x in $done ? $x : [continue]}}]]} {
                set done [lsort -unique [concat $done $group]]
            }
        }
    }
    require {[llength [lsort -unique [concat {*}$groups]]] == [llength $done]} "the tracks of $net do not join"
}

# Paint the tracks, out to their trunks or to both supply spines
set ends {}
set posts {}
foreach segment $segments places $reach {
    lassign $segment row net line order shared xs
    if {![llength $xs]} {
        set xs {-100 100}
    }
    lappend xs {*}$places
    foreach x $places {
        dict lappend posts [list $net $x] $line
    }
    if {$net in {vdd vss}} {
        lassign $spine($net) s0 s1
        lappend xs [expr {-$s1}] $s1
        foreach x [list [expr {-$s1 + 100}] [expr {-$s0 - 100}] [expr {$s0 + 100}] [expr {$s1 - 100}]] {
            via via2 $x $line
        }
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 42}]
    set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 42, $x0 + 170)}]
    rect metal3 $x0 [expr {$line - 33}] $x1 [expr {$line + 33}]
    dict lappend ends $line [list $x0 $x1 $net $row]
    if {$net in $ports && ![info exists labelled($net)]} {
        set labelled($net) [list [expr {($x0 + $x1) / 2}] $line]
    }
}
dict for {line list} $ends {
    set list [lsort -integer -index 0 $list]
    foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
        require {[lindex $b 0] - [lindex $a 1] >= 60} "row [lindex $a 3], tracks [lindex $a 2] and [lindex $b 2] overlap"
    }
}

# Paint the trunks
# A paired net's trunk spans its twin's as well, so that both have the same length.
set drawn {}
dict for {key lines} $posts {
    lassign $key net x
    set twin [list [expr {[info exists mirror($net)] ? $mirror($net) : ""}] [expr {-$x}]]
    set both [concat $lines [expr {[dict exists $posts $twin] ? [dict get $posts $twin] : {}}]]
    set y0 [tcl::mathfunc::min {*}$both]
    set y1 [tcl::mathfunc::max {*}$both]
    foreach other $drawn {
        lassign $other name ox oy0 oy1
        require {abs($ox - $x) >= 140 || $y0 >= $oy1 + 100 || $oy0 >= $y1 + 100} \
            "trunks of $net and $name collide at x [expr {$x / 200.0}]"
    }
    lappend drawn [list $net $x $y0 $y1]
    rect metal4 [expr {$x - 30}] [expr {$y0 - 33}] [expr {$x + 30}] [expr {$y1 + 33}]
    foreach line [lsort -unique $lines] {via via3 $x $line}
}

# Paint the supply spines and the rails, each rail fed at both ends
foreach net {vdd vss} {
    lassign $spine($net) s0 s1
    rect metal2 [expr {-$s1}] 0 [expr {-$s0}] $y
    rect metal2 $s0 0 $s1 $y
}
foreach rail $rails {
    lassign $rail net y0 y1
    lassign $spine($net) s0 s1
    rect metal1 [expr {-$s1}] $y0 $s1 $y1
    foreach x [list [expr {-$s1}] $s0] {
        foreach dx {70 200 330} {
            foreach dy {70 200 330} {
                via via1 [expr {$x + $dx}] [expr {$y0 + $dy}]
            }
        }
    }
}

# Label the ports on metal, in the schematic's order
foreach port $ports {
    require {$port in {vdd vss} || [info exists labelled($port)]} "port $port has no track"
    if {$port in {vdd vss}} {
        lassign $spine($port) s0 s1
        box [expr {-$s1}] 0 [expr {-$s0}] 400
        label $port c metal2
    } else {
        lassign $labelled($port) lx ly
        box [expr {$lx - 20}] [expr {$ly - 20}] [expr {$lx + 20}] [expr {$ly + 20}]
        label $port c metal3
    }
}

# Write the cell, then check it with the full rules
select top cell
lassign [box values] x0 y0 x1 y1
puts "ph_amp: [expr {($x1 - $x0) / 200.0}] by [expr {($y1 - $y0) / 200.0}] um"
gds write $top
drc style drc(full)
drc check
drc catchup
puts "ph_amp: magic drc count [drc list count total]"
quit -noprompt
