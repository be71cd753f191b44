# ph_amp layout

# device sizes: name model w l n
# MOS w is the total width over n fingers, as in the schematics. A resistor is drawn in n legs.
set sizes {
    MT    pfet_01v8_lvt    26.6  1    8
    M1    pfet_01v8_lvt    80    0.5  8
    M2    pfet_01v8_lvt    80    0.5  8
    MS1   nfet_01v8        34.9  4    4
    MS2   nfet_01v8        34.9  4    4
    MF1   nfet_01v8_lvt    5     1    4
    MF2   nfet_01v8_lvt    5     1    4
    MC1   nfet_01v8        20    0.5  4
    MC2   nfet_01v8        20    0.5  4
    ML1   pfet_01v8_lvt    11.4  1    4
    ML2   pfet_01v8_lvt    11.4  1    4
    MLC1  pfet_01v8_lvt    8     0.5  4
    MLC2  pfet_01v8_lvt    8     0.5  4
    M3    nfet_01v8_lvt    20    0.5  4
    M4    nfet_01v8_lvt    20    0.5  4
    MP3   pfet_01v8_lvt    42    1    6
    MP4   pfet_01v8_lvt    42    1    6
    CC1   cap_mim_m3_1     17    17   1
    CC2   cap_mim_m3_1     17    17   1
    RZ1   res_high_po_0p35 0.35  3.7  1
    RZ2   res_high_po_0p35 0.35  3.7  1
    CR1   cap_mim_m3_1     25.5  25.5 1
    CR2   cap_mim_m3_1     25.5  25.5 1
    MR1   nfet_01v8_lvt    4     0.15 1
    MR2   nfet_01v8_lvt    4     0.15 1

    MNI1  nfet_01v8        0.5   0.15 1
    MPI1  pfet_01v8_lvt    1     0.35 1
    MNI2  nfet_01v8        0.5   0.15 1
    MPI2  pfet_01v8_lvt    1     0.35 1
    MNI3  nfet_01v8        0.5   0.15 1
    MPI3  pfet_01v8_lvt    1     0.35 1
    MNO1  nfet_01v8        0.5   0.15 1
    MNO2  nfet_01v8        0.5   0.15 1
    MPO1  pfet_01v8_lvt    1     0.35 1
    MPO2  pfet_01v8_lvt    1     0.35 1
    MNI4  nfet_01v8        0.5   0.15 1
    MPI4  pfet_01v8_lvt    1     0.35 1
    RV1   res_high_po_0p35 0.35  300  20
    RV2   res_high_po_0p35 0.35  300  20
    RV3   res_high_po_0p35 0.35  300  20
    RV4   res_high_po_0p35 0.35  300  20
    MRT   pfet_01v8_lvt    3.325 1    1
    MRI   pfet_01v8_lvt    20    0.5  2
    MRS   nfet_01v8        8.28  4    1
    MRF   nfet_01v8_lvt    1.25  1    1
    MRC   nfet_01v8        5     0.5  1
    MRLC  pfet_01v8_lvt    2     0.5  1
    MRL   pfet_01v8_lvt    2.85  1    1
    MRB1  pfet_01v8_lvt    2.84  1    1
    MRB4  pfet_01v8_lvt    2     0.5  1
    MRB   nfet_01v8        1     4    1
    MRB2  nfet_01v8        1.1   4    1
    MRB3  pfet_01v8_lvt    0.5   2    1
    MX    nfet_01v8_lvt    2     1    1
    MXL   pfet_01v8_lvt    2.4   1    1
    CM    cap_mim_m3_1     12    12   1
    RM    res_high_po_0p35 0.35  20   1
    CC    cap_mim_m3_1     12    12   1
    CS    cap_mim_m3_1     7     7    1
    S1    pfet_01v8_lvt    1     0.35 1
    S2    pfet_01v8_lvt    1     0.35 1
    S3    pfet_01v8_lvt    1     0.35 1
    S4    pfet_01v8_lvt    1     0.35 1

    # trim DAC inverters, unit source and unit switch
    MNA   nfet_01v8        0.5   0.15 1
    MPA   pfet_01v8_lvt    1     0.35 1
    MNB   nfet_01v8        0.5   0.15 1
    MPB   pfet_01v8_lvt    1     0.35 1
    MU    pfet_01v8_lvt    1     4    1
    MSU   pfet_01v8_lvt    1     0.35 1
}

# connections: MOS d g s b, MIM top bottom, resistor ends
set nets {
    MT   {vtail vbp vdd vdd}
    M1   {fp inp vtail vtail}
    M2   {fn inn vtail vtail}
    MS1  {fp vbn vss vss}
    MS2  {fn vbn vss vss}
    MF1  {vdd vcmfb fp vss}
    MF2  {vdd vcmfb fn vss}
    MC1  {xp vbnc fp vss}
    MC2  {xn vbnc fn vss}
    ML1  {lp vbp vdd vdd}
    ML2  {ln vbp vdd vdd}
    MLC1 {xp vbpc lp vdd}
    MLC2 {xn vbpc ln vdd}
    M3   {outp xp vss vss}
    M4   {outn xn vss vss}
    MP3  {outp vbp vdd vdd}
    MP4  {outn vbp vdd vdd}
    CC1  {xp zp}
    CC2  {xn zn}
    RZ1  {zp outp}
    RZ2  {zn outn}
    CR1  {xp rp}
    CR2  {xn rn}
    MR1  {rp p1 outp vss}
    MR2  {rn p1 outn vss}

    MNI1 {p1b p1 vss vss}
    MPI1 {p1b p1 vdd vdd}
    MNI2 {p1c p1b vss vss}
    MPI2 {p1c p1b vdd vdd}
    MNI3 {p1d p1c vss vss}
    MPI3 {p1d p1c vdd vdd}
    MNO1 {nor p1 vss vss}
    MNO2 {nor p1c vss vss}
    MPO1 {no1 p1c vdd vdd}
    MPO2 {nor p1 no1 vdd}
    MNI4 {ref nor vss vss}
    MPI4 {ref nor vdd vdd}
    RV1  {vdd rv2}
    RV2  {rv2 rv3}
    RV3  {rv3 vr}
    RV4  {vr vss}
    MRT  {vtref vbp vdd vdd}
    MRI  {rf vr vtref vtref}
    MRS  {rf vbn vss vss}
    MRF  {vdd vcref rf vss}
    MRC  {xr vbncr rf vss}
    MRLC {xr vbpcr lr vdd}
    MRL  {lr vbp vdd vdd}
    MRB1 {pr2 vbp vdd vdd}
    MRB4 {vbncr vbpcr pr2 vdd}
    MRB  {vbncr vbncr vss vss}
    MRB2 {vbpcr vbn vss vss}
    MRB3 {vbpcr vbpcr vdd vdd}
    MX   {vcref xr vss vss}
    MXL  {vcref vbp vdd vdd}
    CM   {xr cz}
    RM   {cz vcref}
    CC   {vtail vcmfb}
    CS   {sa sb}
    S1   {sa p1d vtail vdd}
    S2   {sb p1d vcmfb vdd}
    S3   {sa ref vtref vdd}
    S4   {sb ref vcref vdd}
}

# expand the trim DAC, bit i with 2^i units and the half unit as two units in series
foreach {name model w l n} [regsub -all -line {#.*$} $sizes {}] {
    set size($name) [list $model $w $l $n]
}
foreach bit {0 1 2 3 4 H} {
    set units [expr {$bit eq "H" ? 1 : 1 << $bit}]
    set b [string tolower b$bit]
    set c [string tolower c$bit]
    set t [expr {$bit eq "H" ? "th" : "t$bit"}]
    set u [string tolower u$bit]
    foreach stage {MNA MPA MNB MPB} {
        set size($stage$bit) $size($stage)
    }
    lassign $size(MSU) model w l n
    set size(MSP$bit) [list $model [expr {$w * $units}] $l $units]
    set size(MSN$bit) $size(MSP$bit)
    lappend nets MNA$bit [list $b $t vss vss] MPA$bit [list $b $t vdd vdd] \
        MNB$bit [list $c $b vss vss] MPB$bit [list $c $b vdd vdd] \
        MSP$bit [list fp [expr {$bit eq "H" ? $c : $b}] $u vdd] \
        MSN$bit [list fn [expr {$bit eq "H" ? $b : $c}] $u vdd]
    lassign $size(MU) model w l n
    if {$bit eq "H"} {
        set size(MUH1) $size(MU)
        set size(MUH2) $size(MU)
        lappend nets MUH1 {uh1 vbdac vdd vdd} MUH2 {uh vbdac uh1 vdd}
    } else {
        set size(MU$bit) [list $model [expr {$w * $units}] $l $units]
        lappend nets MU$bit [list $u vbdac vdd vdd]
    }
}
array set net $nets

# rows from bottom to top: kind body entries
# An entry is a device, NAME/k for k of its fingers, NAME:q for a q-th of them, or ~NAME/k for
# k dummy fingers tied to the body. The axis of the differential pair lies at |, or at the
# middle of a row that has none.
set rows {
    c   -    {CC1 CS CC CM CC2}
    p   vdd  {~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1}
    p   vdd  {~MU/1 MU4/1 MU3/1 MU4/1 MU2/1 MU4/1 MU1/1 MU4/1 MU2/1 MU4/1 MU3/1 MU4/1 ~MU/1}
    p   vdd  {~MU/1 MU3/1 MU4/1 MU3/1 MUH1 MU4/1 MU0/1 MU4/1 MUH2 MU3/1 MU4/1 MU3/1 ~MU/1}
    p   vdd  {~MU/1 MU4/1 MU3/1 MU4/1 MU2/1 MU4/1 MU1/1 MU4/1 MU2/1 MU4/1 MU3/1 MU4/1 ~MU/1}
    p   vdd  {~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1 ~MU/1}
    p   vdd  {MSPH MSNH MSP0 MSN0 MSP1 MSN1 MSP2 MSN2 MSP3 MSN3 MSP4 MSN4}
    p   vdd  {MPAH MPBH MPA0 MPB0 MPA1 MPB1 MPA2 MPB2 MPA3 MPB3 MPA4 MPB4
              MPI1 MPI2 MPI3 MPO1 MPO2 MPI4 S1 S2 S3 S4 MRB1 MRB4 MRB3 MXL MRT}
    n   vss  {MNAH MNBH MNA0 MNB0 MNA1 MNB1 MNA2 MNB2 MNA3 MNB3 MNA4 MNB4
              MNI1 MNI2 MNI3 MNO1 MNO2 MNI4 MRB MRB2 MX MR1 MR2}
    n   vss  {MRF MF1 MF2 MS1 MS2 MRS MRC MC1 MC2 M3 M4}
    r   vss  {RM RV1 RV2 RZ1 | RZ2 RV3 RV4}
    p   vdd  {MRL ML1 ML2 MLC1 MLC2 MRLC MP3 MT MP4}
    p   vtail {~M1/1 M1:4 M2:4 | M2:4 M1:4 ~M1/1}
    p   vtail {~M1/1 M2:4 M1:4 | M1:4 M2:4 ~M1/1}
    p   vtref {MRI}
    c   -    {CR1 | CR2}
}

# ports, in the schematic's order
set ports {vdd vss inp inn outp outn vbp vbpc vbn vbnc vbdac t0 t1 t2 t3 t4 th p1 p2}

# spacing in internal units of 5 nm
set gap 160
set margin 200
set pitch 180
set track 80
set drop 40
set riserpitch 160

# paint one rectangle, unless only the pins are wanted
proc rect {layer x0 y0 x1 y1} {
    global dry
    if {!$dry} {
        box $x0 $y0 $x1 $y1
        paint $layer
    }
}

# place a via with pads that meet the enclosure rules
proc via {kind x y} {
    switch $kind {
        1 {
            rect metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
            rect metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
            rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
        }
        2 {
            rect metal2 [expr {$x - 37}] [expr {$y - 37}] [expr {$x + 37}] [expr {$y + 37}]
            rect metal3 [expr {$x - 37}] [expr {$y - 37}] [expr {$x + 37}] [expr {$y + 37}]
            rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
        }
        3 {
            rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
            rect metal4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
            rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
        }
    }
}

# measure one layer inside a region of the loaded cell
proc extent {layer {region {-200000 -200000 200000 200000}}} {
    select clear
    box {*}$region
    select area $layer
    set bbox [select bbox]
    select clear
    return $bbox
}

# generate a kit device once for each parameter set and measure it
proc device {model params} {
    global cells top
    set key [list $model {*}$params]
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    box -400000 -400000 -400000 -400000
    magic::gencell sky130::sky130_fd_pr__$model probe {*}$params
    set cell [instance list celldef probe]
    select cell probe
    delete
    load $cell
    set info [dict create cell $cell fixed [property FIXED_BBOX]]
    switch -glob $model {
        pfet* - nfet* {
            set diff [extent [expr {[string match p* $model] ? "pdiff" : "ndiff"}]]
            dict set info ring [extent [expr {[string match p* $model] ? "nsubdiff" : "psubdiff"}]]
            dict set info diff $diff
            dict set info gate [extent metal1 [list -200000 [expr {[lindex $diff 3] + 1}] 200000 200000]]
        }
        res* {
            dict set info ring [extent psubdiff]
            if {[dict get $params nx] == 1} {
                dict set info ends [list [extent xpolycontact {-200000 0 200000 200000}] \
                    [extent xpolycontact {-200000 -200000 200000 0}]]
            } elseif {[dict get $params nx] % 2} {
                dict set info ends [list [extent xpolycontact {-200000 -200000 0 0}] \
                    [extent xpolycontact {0 0 200000 200000}]]
            } else {
                dict set info ends [list [extent xpolycontact {-200000 -200000 0 0}] \
                    [extent xpolycontact {0 -200000 200000 0}]]
            }
        }
        cap* {
            lassign [extent metal3] x0 y0 x1 y1
            dict set info outline [list $x0 $y0 $x1 $y1]
            dict set info ring [list [expr {$x0 - 300}] [expr {$y0 - 300}] [expr {$x1 + 300}] [expr {$y1 + 300}]]
            dict set info plate [extent mimcapcontact]
        }
    }
    load $top
    set cells($key) $info
    return $info
}

# parse one entry into model, generator parameters, nets and dummy flag
proc entry {text} {
    global size net
    set dummy [string match ~* $text]
    set text [string trimleft $text ~]
    lassign [split $text /] name fingers
    lassign [split $name :] name part
    lassign $size($name) model w l n
    switch -glob $model {
        pfet* - nfet* {
            if {$part ne ""} {
                set fingers [expr {$n / $part}]
            } elseif {$fingers eq ""} {
                set fingers $n
            }
            set wf [expr {round(200.0 * $w / $n) / 200.0}]
            set params [list w $wf l $l nf $fingers guard 1 full_metal 1 topc 1 botc 0]
        }
        res* {
            set params [list w $w l [expr {$l / $n}] nx $n snake [expr {$n > 1}] guard 1 full_metal 1]
        }
        cap* {
            set params [list w $w l $l]
        }
    }
    set pins [expr {$dummy ? {} : $net($name)}]
    return [list $model $params $pins $dummy]
}

# paint the pins of one placed device and return them as net direction x y
proc pins {model params nets dummy body capdir ox oy info} {
    global gap
    set result {}
    lassign [dict get $info ring] rx0 ry0 rx1 ry1
    set rx0 [expr {$rx0 + $ox}]
    set rx1 [expr {$rx1 + $ox}]
    set ry0 [expr {$ry0 + $oy}]
    set ry1 [expr {$ry1 + $oy}]
    if {![string match cap* $model]} {
        rect viali $rx0 $ry0 $rx1 [expr {$ry0 + 34}]
    }
    switch -glob $model {
        pfet* - nfet* {
            lassign [dict get $info diff] dx0 dy0 dx1 dy1
            lassign [dict get $info gate] gx0 gy0 gx1 gy1
            set nf [dict get $params nf]
            set step [expr {($dx1 - $dx0 - 58) / $nf}]
            set dy0 [expr {$dy0 + $oy}]
            set dy1 [expr {$dy1 + $oy}]
            set gy0 [expr {$gy0 + $oy}]
            set gy1 [expr {$gy1 + $oy}]
            set strips {}
            for {set i 0} {$i <= $nf} {incr i} {
                lappend strips [expr {$dx0 + $ox + 29 + $i * $step}]
            }
            lassign $nets d g s b
            if {$dummy} {
                rect metal1 [expr {[lindex $strips 0] - 23}] [expr {$dy1 - 40}] \
                    [expr {[lindex $strips end] + 23}] $gy1
                foreach x $strips {
                    rect metal1 [expr {$x - 23}] $ry0 [expr {$x + 23}] $dy0
                }
                return {}
            }

            # strap the gates and take them out left of the ring
            set gv [expr {$rx0 - $gap / 2}]
            set gc [expr {($gy0 + $gy1) / 2}]
            rect metal1 [expr {$gv - 32}] $gy0 [expr {$gx1 + $ox}] $gy1
            via 1 $gv $gc
            lappend result $g up $gv $gc

            # strap the drains, the odd strips, at the top
            set drains {}
            set sources {}
            foreach x $strips {
                lappend [expr {[llength $drains] < [llength $sources] ? "drains" : "sources"}] $x
            }
            foreach x $drains {
                via 1 $x [expr {$dy1 - 32}]
            }
            rect metal2 [expr {[lindex $drains 0] - 32}] [expr {$dy1 - 64}] \
                [expr {[lindex $drains end] + 32}] $dy1
            lappend result $d up [lindex $drains end] [expr {$dy1 - 32}]

            # tie the sources to the rail, or strap them at the bottom
            if {$s eq $b} {
                foreach x $sources {
                    rect metal1 [expr {$x - 23}] $ry0 [expr {$x + 23}] $dy0
                }
            } else {
                foreach x $sources {
                    via 1 $x [expr {$dy0 + 32}]
                }
                rect metal2 [expr {[lindex $sources 0] - 32}] $dy0 \
                    [expr {[lindex $sources end] + 32}] [expr {$dy0 + 64}]
                lappend result $s down [lindex $sources 0] [expr {$dy0 + 32}]
            }
        }
        res* {
            # take each end up or down, adding the first metal that a snake lacks
            foreach end [dict get $info ends] name $nets {
                lassign $end x0 y0 x1 y1
                set x [expr {($x0 + $x1) / 2 + $ox}]
                set y0 [expr {$y0 + $oy}]
                set y1 [expr {$y1 + $oy}]
                if {[dict get $params nx] > 1} {
                    rect metal1 [expr {$x - 25}] [expr {$y0 + 5}] [expr {$x + 25}] [expr {$y1 - 5}]
                    rect viali [expr {$x - 19}] [expr {$y0 + 17}] [expr {$x + 19}] [expr {$y1 - 18}]
                }
                if {$y0 - $oy > 0} {
                    via 1 $x [expr {$y1 - 45}]
                    lappend result $name up $x [expr {$y1 - 45}]
                } else {
                    via 1 $x [expr {$y0 + 45}]
                    lappend result $name down $x [expr {$y0 + 45}]
                }
            }
        }
        cap* {
            # The top plate's via stack stays 1.5 um out from the bottom plate, because capm.11
            # wants 1.34 um between the MIM and unrelated metal3.
            lassign $nets a b
            lassign [dict get $info outline] rx0 ry0 rx1 ry1
            set rx1 [expr {$rx1 + $ox}]
            set ry0 [expr {$ry0 + $oy}]
            set ry1 [expr {$ry1 + $oy}]
            lassign [dict get $info plate] px0 py0 px1 py1
            set x [expr {($px0 + $px1) / 2 + $ox}]
            set xb [expr {$rx1 - 100}]
            if {$capdir eq "up"} {
                set inner [expr {$py1 + $oy - 100}]
                set edge $ry1
                set sign 1
            } else {
                set inner [expr {$py0 + $oy + 100}]
                set edge $ry0
                set sign -1
            }
            set near [expr {$edge + $sign * 300}]
            set far [expr {$edge + $sign * 400}]
            set mid [expr {$edge + $sign * 350}]
            rect metal4 [expr {$x - 50}] $inner [expr {$x + 50}] $far
            rect metal3 [expr {$x - 50}] $near [expr {$x + 50}] $far
            via 3 $x $mid
            via 2 $x $mid
            lappend result $a $capdir $x $mid
            rect metal3 [expr {$xb - 50}] $edge [expr {$xb + 50}] $far
            via 2 $xb $mid
            lappend result $b $capdir $xb $mid
        }
    }
    return $result
}

# place the rows from the bottom up, or only find the pins when dry
proc place {} {
    global rows gap margin height dry allpins rails wells xmin xmax base
    set y 0
    set index 0
    set rails {}
    set wells {}
    set allpins {}
    set xmin 0
    set xmax 0
    foreach {kind body list} $rows {
        set capdir [expr {$index == 0 ? "up" : "down"}]
        set space [expr {$kind eq "c" ? 0 : $gap}]

        # measure the row and find its start from the axis
        set total 0
        set left -1
        foreach text $list {
            if {$text eq "|"} {
                set left [expr {$total + $space / 2}]
                continue
            }
            lassign [entry $text] model params
            lassign [dict get [device $model $params] ring] x0 y0 x1 y1
            set total [expr {$total + $x1 - $x0 + $space}]
        }
        set total [expr {$total - $space}]
        if {$left < 0} {
            set left [expr {$total / 2}]
        }
        set x [expr {-$left}]
        set x [expr {$x - $x % 2}]
        set rowx0 $x

        # place each device with its ring corner at x y
        set rowtop $y
        foreach text [lsearch -all -inline -not -exact $list |] {
            lassign [entry $text] model params nets dummy
            set info [device $model $params]
            lassign [dict get $info ring] x0 y0 x1 y1
            lassign [dict get $info fixed] f0 f1
            set ox [expr {$x - $x0}]
            set oy [expr {$y - $y0}]
            if {!$dry} {
                box [expr {$ox + $f0}] [expr {$oy + $f1}] [expr {$ox + $f0}] [expr {$oy + $f1}]
                getcell [dict get $info cell]
            }
            foreach {name dir px py} [pins $model $params $nets $dummy $body $capdir $ox $oy $info] {
                lappend allpins [list $name $dir $px $py [expr {$dir eq "up" ? $index : $index - 1}]]
            }
            set rowtop [expr {max($rowtop, $oy + $y1)}]
            set x [expr {$x + $x1 - $x0 + $space}]
        }
        set rowx1 [expr {$x - $space}]
        set xmin [expr {min($xmin, $rowx0)}]
        set xmax [expr {max($xmax, $rowx1)}]
        if {$kind ne "c"} {
            lappend rails [list $body $y $rowx0 $rowx1]
            if {$body ni {vdd vss}} {
                lappend allpins [list $body down [expr {$rowx0 - 300}] [expr {$y + 17}] [expr {$index - 1}]]
            }
        }
        if {$kind eq "p"} {
            lappend wells [list [expr {$rowx0 - 56}] [expr {$y - 36}] [expr {$rowx1 + 56}] [expr {$rowtop + 36}]]
        }
        if {!$dry} {
            puts "ph_amp: row $index, $kind $body, [expr {($rowx1 - $rowx0) / 200.0}] by [expr {($rowtop - $y) / 200.0}] um"
        }

        # leave room for the channel above
        set base($index) [expr {$rowtop + $margin}]
        if {!$dry} {
            set y [expr {$rowtop + $height($index)}]
            set y [expr {$y + $y % 2}]
        }
        incr index
    }
    set base(-1) [expr {-$height(-1) + $margin}]
    return $y
}

# find every pin first
set top ph_amp
load $top -force
units internal
snap internal
set count [expr {[llength $rows] / 3}]
set dry 1
for {set c -1} {$c < $count} {incr c} {
    set height($c) 0
}
place
set xl [expr {$xmin - 600}]
set xr [expr {$xmax + 600}]

# gather the channels of each net and report nets with a single pin
foreach pin $allpins {
    lassign $pin name dir px py c
    dict incr used $name
    dict lappend spans $name $c
    dict lappend xs $name,$c $px
}
dict for {name n} $used {
    if {$n < 2 && $name ni {vdd vss}} {
        puts "ph_amp: net $name has one pin"
    }
}

# join the channels of each net with a riser on metal4, or at the spine for vdd and vss
set risers {}
dict for {name list} $spans {
    set list [lsort -integer -unique $list]
    dict set spans $name $list
    set lo [lindex $list 0]
    set hi [lindex $list end]
    if {$name eq "vss"} {
        dict set riser $name $xl
    } elseif {$name eq "vdd"} {
        dict set riser $name $xr
    } elseif {$lo < $hi} {
        set all {}
        foreach c $list {
            lappend all {*}[dict get $xs $name,$c]
        }
        set all [lsort -integer $all]
        set want [lindex $all [expr {[llength $all] / 2}]]
        set want [expr {$want - $want % 2}]
        for {set k 0} {1} {incr k} {
            set rx [expr {$want + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $riserpitch}]
            set free 1
            foreach r $risers {
                lassign $r x a b
                if {abs($x - $rx) < $riserpitch && $a <= $hi && $lo <= $b} {
                    set free 0
                }
            }
            if {$free} {
                break
            }
        }
        lappend risers [list $rx $lo $hi]
        dict set riser $name $rx
    }
}

# pack the tracks of each channel, keeping a net fed from below under one fed from above
# where their drops meet
set assigned [dict create]
for {set c -1} {$c < $count} {incr c} {
    set names {}
    set span [dict create]
    set under [dict create]
    foreach pin $allpins {
        lassign $pin name dir px py pc
        if {$pc == $c} {
            lappend names $name
        }
    }
    set names [lsort -unique $names]
    foreach name $names {
        set list [dict get $xs $name,$c]
        if {[dict exists $riser $name]} {
            lappend list [dict get $riser $name]
        }
        set lo [tcl::mathfunc::min {*}$list]
        dict set span $name [list $lo [expr {max($lo + 100, [tcl::mathfunc::max {*}$list])}]]
        dict set under $name {}
    }
    foreach p1 $allpins {
        lassign $p1 n1 d1 x1 y1 c1
        if {$c1 != $c || $d1 ne "up"} {
            continue
        }
        foreach p2 $allpins {
            lassign $p2 n2 d2 x2 y2 c2
            if {$c2 == $c && $d2 eq "down" && $n1 ne $n2 && abs($x1 - $x2) < 120} {
                dict lappend under $n2 $n1
            }
        }
    }
    set left $names
    set t 0
    while {[llength $left]} {
        set ready {}
        foreach name $left {
            set ok 1
            foreach below [dict get $under $name] {
                if {![dict exists $assigned $c,$below] || [dict get $assigned $c,$below] >= $t} {
                    set ok 0
                }
            }
            if {$ok} {
                lappend ready [list [lindex [dict get $span $name] 0] $name]
            }
        }
        if {![llength $ready]} {
            puts "ph_amp: channel $c has a cycle of drops, packed without order"
            foreach name $left {
                lappend ready [list [lindex [dict get $span $name] 0] $name]
            }
        }
        set end -1000000
        foreach item [lsort -integer -index 0 $ready] {
            set name [lindex $item 1]
            lassign [dict get $span $name] lo hi
            if {$lo > $end + 200} {
                dict set assigned $c,$name $t
                set end $hi
                set left [lsearch -all -inline -not -exact $left $name]
            }
        }
        incr t
    }
    set height($c) [expr {max(400, 2 * $margin + $t * $pitch)}]
    puts "ph_amp: channel $c, [llength $names] nets on $t tracks"
    set spanof($c) $span
}

# draw the rows
set dry 0
set yhi [place]
set ylo [expr {$base(-1) - $margin}]

# paint the wells of the PMOS rows
foreach well $wells {
    rect nwell {*}$well
}

# paint the rails, running vdd and vss to their spines and other bodies into the channel below
foreach rail $rails {
    lassign $rail body ry x0 x1
    switch $body {
        vss {
            set x0 $xl
        }
        vdd {
            set x1 $xr
        }
        default {
            set x0 [expr {$x0 - 300}]
        }
    }
    via 1 [expr {$body eq "vdd" ? $x1 : $x0}] [expr {$ry + 17}]
    rect metal1 [expr {$x0 - 32}] [expr {$ry - 30}] [expr {$x1 + 32}] [expr {$ry + 64}]
}

# drop each pin to its track
proc tracky {c name} {
    global base pitch track assigned
    return [expr {$base($c) + [dict get $assigned $c,$name] * $pitch + $track / 2}]
}
foreach pin $allpins {
    lassign $pin name dir px py c
    set ty [tracky $c $name]
    lappend drops($c) [list $name $px [expr {min($py, $ty)}] [expr {max($py, $ty)}]]
    rect metal2 [expr {$px - $drop / 2}] [expr {min($py, $ty)}] [expr {$px + $drop / 2}] [expr {max($py, $ty)}]
    via 2 $px $ty
}

# report drops of different nets that come too close
foreach c [array names drops] {
    set list $drops($c)
    for {set i 0} {$i < [llength $list]} {incr i} {
        lassign [lindex $list $i] n1 x1 a1 b1
        for {set j [expr {$i + 1}]} {$j < [llength $list]} {incr j} {
            lassign [lindex $list $j] n2 x2 a2 b2
            if {$n1 ne $n2 && abs($x1 - $x2) < 120 && $a1 < $b2 + 60 && $a2 < $b1 + 60} {
                puts "ph_amp: drops of $n1 and $n2 collide at x $x1 in channel $c"
            }
        }
    }
}

# paint the tracks and risers
dict for {name list} $spans {
    set ys {}
    foreach c $list {
        set ty [tracky $c $name]
        lappend ys $ty
        lassign [dict get $spanof($c) $name] x0 x1
        rect metal3 [expr {$x0 - 40}] [expr {$ty - $track / 2}] [expr {$x1 + 40}] [expr {$ty + $track / 2}]
        dict lappend labels $name [list [expr {($x0 + $x1) / 2}] $ty]
        if {[dict exists $riser $name]} {
            via [expr {$name in {vdd vss} ? 2 : 3}] [dict get $riser $name] $ty
        }
    }
    if {[dict exists $riser $name] && $name ni {vdd vss}} {
        set rx [dict get $riser $name]
        rect metal4 [expr {$rx - 40}] [expr {[tcl::mathfunc::min {*}$ys] - 40}] \
            [expr {$rx + 40}] [expr {[tcl::mathfunc::max {*}$ys] + 40}]
    }
}

# draw the supply spines over the full height
rect metal2 [expr {$xl - 50}] $ylo [expr {$xl + 50}] $yhi
rect metal2 [expr {$xr - 50}] $ylo [expr {$xr + 50}] $yhi

# label the ports on metal
foreach port $ports {
    switch $port {
        vss {
            box [expr {$xl - 50}] $ylo [expr {$xl + 50}] [expr {$ylo + 200}]
            label vss c metal2
        }
        vdd {
            box [expr {$xr - 50}] $ylo [expr {$xr + 50}] [expr {$ylo + 200}]
            label vdd c metal2
        }
        default {
            if {[dict exists $labels $port]} {
                lassign [lindex [dict get $labels $port] 0] lx ly
                box [expr {$lx - 20}] [expr {$ly - 20}] [expr {$lx + 20}] [expr {$ly + 20}]
            } else {
                # An unused port still needs a pin, so it gets a pad of its own.
                rect metal3 [expr {$xl - 700}] $ylo [expr {$xl - 400}] [expr {$ylo + 300}]
                box [expr {$xl - 600}] [expr {$ylo + 100}] [expr {$xl - 500}] [expr {$ylo + 200}]
            }
            label $port c metal3
        }
    }
}

# write the cell, then check it with the full rules
select top cell
lassign [box values] x0 y0 x1 y1
puts "ph_amp: [expr {($x1 - $x0) / 200.0}] by [expr {($y1 - $y0) / 200.0}] um"
gds write $top
drc style drc(full)
drc check
drc catchup
puts "ph_amp: magic drc count [drc list count total]"
quit -noprompt
