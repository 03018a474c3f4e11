# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bleska_holdamp.tcl

set cell bleska_holdamp
set output build/layout/$cell.gds
set ports {inp inn out ibias vcm en vdd vss}

# devices, sizes as in the schematic (w and l in um, w over all ng fingers)
set devices {
    name        type  d          g        s         b     w     l     ng
    xref        p     ibias      ibias    vdd       vdd   4     2     1
    xtail       p     tail       ibias    vdd       vdd   24    2     6
    xinl        p     left       inp      tail      tail  40    0.5   8
    xinr        p     right      inn      tail      tail  40    0.5   8
    xloadl      n     leftlow    left     footl     vss   10    2     2
    xcasl       n     left       vbn      leftlow   vss   20    0.5   4
    xloadr      n     rightlow   right    footr     vss   10    2     2
    xcasr       n     right      vbn      rightlow  vss   20    0.5   4
    xcopyr      n     copylow    right    footc     vss   10    2     2
    xcascr      n     pgate      vbn      copylow   vss   20    0.5   4
    xpdiode     p     pdlow      pgate    vdd       vdd   20    1     4
    xcaspd      p     pgate      vbp      pdlow     vdd   40    0.5   8
    xsinkn      n     sinkn      left     foots     vss   10    2     2
    xcasn       n     out        vbn      sinkn     vss   20    0.5   4
    xsrcp       p     srcp       pgate    vdd       vdd   20    1     4
    xcasp       p     out        vbp      srcp      vdd   40    0.5   8
    xsensepa    p     senpa      pgate    vdd       vdd   20    1     4
    xcaspa      p     nodea      vbp      senpa     vdd   40    0.5   8
    xsensena    n     senna      left     foota     vss   10    2     2
    xcasna      n     nodea      vbn      senna     vss   20    0.5   4
    xgatea      n     diodea     vbn2     nodea     vss   20    0.5   4
    xdiodea     p     dropa      diodea   vdd       vdd   40    0.5   20
    xrepa       p     diodea     vcm      dropa     dropa 40    0.5   8
    xboosta     p     tail       diodea   vdd       vdd   34    0.5   17
    xbleeda     n     diodea     bleed    footba    vss   1.2   4     1
    xcopyl      n     copyllow   left     footd     vss   10    2     2
    xcascl      n     pgatel     vbn      copyllow  vss   20    0.5   4
    xpdiodel    p     pdllow     pgatel   vdd       vdd   20    1     4
    xcaspdl     p     pgatel     vbp      pdllow    vdd   40    0.5   8
    xsensepb    p     senpb      pgatel   vdd       vdd   20    1     4
    xcaspb      p     nodeb      vbp      senpb     vdd   40    0.5   8
    xsensenb    n     sennb      right    footb     vss   10    2     2
    xcasnb      n     nodeb      vbn      sennb     vss   20    0.5   4
    xgateb      n     diodec     vbn2     nodeb     vss   20    0.5   4
    xdiodec     p     diodec     diodec   vdd       vdd   40    0.5   20
    xboostb     p     tail       diodec   vdd       vdd   34    0.5   17
    xbleedc     n     diodec     bleed    footbc    vss   1.2   4     1
    xbiasp1     p     vbn2       ibias    vdd       vdd   16    2     4
    xbiasa      p     vbn2       diodea   vdd       vdd   16    0.5   8
    xbiasc      p     vbn2       diodec   vdd       vdd   16    0.5   8
    xbiasn1     n     vbn        vbn      nbias     vss   20    0.5   4
    xbiasn1b    n     nbias      vbn      footn     vss   4      4     1
    xbiasn1t    n     vbn2       vbn2     vbn       vss   16    0.5   4
    xbiasn2     n     vbp2       vbn      nbiasp    vss   20    0.5   4
    xbiasn2b    n     nbiasp     vbn      footp     vss   4      4     1
    xbiasp2t    p     vbp2       vbp2     vbp       vdd   32    0.5   4
    xbiasp2     p     vbp        vbp      pbias     vdd   40    0.5   8
    xbiasp2b    p     pbias      vbp      vdd       vdd   16    4     1
    xbleedref   p     bleed      ibias    vdd       vdd   4     2     1
    xbleeddiode n     bleed      bleed    footbr    vss   2     4     1
    xenp        p     enb        en       vdd       vdd   0.5   0.13  1
    xenn        n     enb        en       vss       vss   0.3   0.13  1
    xfootl      n     footl      en       vss       vss   4     0.13  1
    xfoots      n     foots      en       vss       vss   4     0.13  1
    xfoota      n     foota      en       vss       vss   4     0.13  1
    xfootb      n     footb      en       vss       vss   4     0.13  1
    xfootr      n     footr      en       vss       vss   4     0.13  1
    xfootc      n     footc      en       vss       vss   4     0.13  1
    xfootd      n     footd      en       vss       vss   4     0.13  1
    xfootn      n     footn      en       vss       vss   4     0.13  1
    xfootp      n     footp      en       vss       vss   4     0.13  1
    xfootba     n     footba     en       vss       vss   1     0.13  1
    xfootbc     n     footbc     en       vss       vss   1     0.13  1
    xfootbr     n     footbr     en       vss       vss   4     0.13  1
    xclref      p     ibias      en       vdd       vdd   0.5   0.13  1
    xclpd       p     pgate      en       vdd       vdd   0.5   0.13  1
    xclpdl      p     pgatel     en       vdd       vdd   0.5   0.13  1
    xcla        p     diodea     en       vdd       vdd   0.5   0.13  1
    xclc        p     diodec     en       vdd       vdd   0.5   0.13  1
    xclvbp      p     vbp2       en       vdd       vdd   0.5   0.13  1
    xclleft     n     left       enb      vss       vss   0.3   0.13  1
    xclright    n     right      enb      vss       vss   0.3   0.13  1
    xclvbn      n     vbn2       enb      vss       vss   0.3   0.13  1
    xclbleed    n     bleed      enb      vss       vss   0.3   0.13  1
    # dummies at the ends of the input pair, every terminal on tail, so lvs drops them
    dpair       p     tail       tail     tail      tail  10    0.5   2
}

# rows from the bottom up: name, tap net, then placements left to right
# a device named n times is split into n equal placements, name:k gives one of k fingers
set rows {
    footers   vss   xfootl xfoots xfoota xfootb xfootr xfootc xfootd xfootn xfootp xfootbr xfootba xfootbc xenn xclleft xclright xclvbn xclbleed xbleeda xbleedc xbleeddiode xbiasn1b xbiasn2b
    nmirror   vss   xsinkn xloadl xsensena xcopyl xcopyl xsensena xloadl xsinkn xloadr xcopyr xsensenb xsensenb xcopyr xloadr
    ncascode  vss   xcasn xcasna xcasl xcascl xcasr xcascr xcasnb xgatea xgateb xbiasn1t xbiasn1 xbiasn2
    pcascode  vdd   xcasp xcaspa xcaspd xcaspdl xcaspb xbiasp2t xbiasp2
    pmirror   vdd   xpdiode xsrcp xsensepa xpdiodel xsensepb xsensepb xpdiodel xsensepa xsrcp xpdiode xpdiode xsrcp xsensepa xpdiodel xsensepb xsensepb xpdiodel xsensepa xsrcp xpdiode
    boosta    vdd   xbiasa xdiodea:5 xboosta:5 xdiodea:5 xboosta:4 xdiodea:5 xboosta:4 xdiodea:5 xboosta:4 xbiasa
    boostc    vdd   xbiasc xdiodec:5 xboostb:5 xdiodec:5 xboostb:4 xdiodec:5 xboostb:4 xdiodec:5 xboostb:4 xbiasc
    pbias     vdd   xclref xclpd xclpdl xcla xclc xclvbp xenp xtail xbiasp1 xtail xbiasp1 xtail xref xbleedref xtail xbiasp1 xtail xbiasp1 xtail xbiasp2b
    pair      tail  dpair xinl xinr xinr xinl xinl xinr xinr xinl dpair
    replica   dropa xrepa:4 xrepa:4
}

# trunk order, left to right
set nets {
    vss en enb footl foots foota footb footr footc footd footn footp footba footbc footbr
    leftlow rightlow copylow copyllow sinkn senna sennb
    nbias nbiasp
    left right out nodea nodeb vbn vbn2 vbp vbp2 bleed
    pgate pgatel pdlow pdllow srcp senpa senpb pbias diodea dropa diodec tail ibias vcm inp inn vdd
}

# spacings in um
set gap 0.6
set tapgap 0.6
set tapheight 0.3
set tapreach 1.0
set pitch 0.5
set bandgap 0.6
set margin 0.4
set wellchannel 3.0
set wellmargin 0.4
set trunkpitch 0.6

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# via1 on metal1, leaving the metal2 to the stub
proc via1 {x y {wide 1}} {
    if {$wide} {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    }
    rect v1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc table {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[llength $line] > 0 && ![string match #* [string trim $line]]} {
            lappend lines $line
        }
    }
    return $lines
}

# one generated cell for each size, with its columns and gate contact read from the port labels
proc device_cell {type finger l nf} {
    global cells
    set key "$type $finger $l $nf"
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    set generator [dict get {n sg13g2::sg13_lv_nmos p sg13g2::sg13_lv_pmos} $type]
    set name [magic::gencell_makecell $generator w $finger l $l nf $nf guard 0 \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 1]
    load $name
    if {$nf == 1} {
        set first D
        set second S
    } else {
        set first D0
        set second S1
    }
    findlabel $first
    lassign [box values] x0 center
    findlabel $second
    set step [expr {[lindex [box values] 0] - $x0}]
    findlabel G
    set gatey [lindex [box values] 1]
    select top cell
    set bounds [select bbox]
    box values {*}[lmap value $bounds {string cat $value um}]
    erase labels
    set contact [expr {$finger - 2 * [dict get $sg13g2::ruleset diff_surround]}]
    set edge [expr {[dict get $sg13g2::ruleset contact_size] / 2.0 + [dict get $sg13g2::ruleset diff_surround]}]
    set cells($key) [dict create name $name x0 $x0 step $step center $center contact $contact \
        gatey $gatey bottom [expr {$center - $finger / 2.0}] top [lindex $bounds 3] \
        left [expr {$x0 - $edge}] right [expr {$x0 + $nf * $step + $edge}]]
    return $cells($key)
}

proc main {} {
    global cell output ports devices rows nets gap tapgap tapheight tapreach pitch bandgap \
        margin wellchannel wellmargin trunkpitch

    file mkdir [file dirname $output]
    random seed 1

    # device table
    set device {}
    foreach line [lrange [table $devices] 1 end] {
        lassign $line name type d g s b w l ng
        dict set device $name [dict create type $type d $d g $g s $s b $b w $w l $l ng $ng]
    }
    set used $ports
    dict for {name entry} $device {
        lappend used [dict get $entry d] [dict get $entry g] [dict get $entry s]
    }
    foreach net $used {
        if {$net ni $nets} {
            error "net $net is missing from the trunk order"
        }
    }

    # split every row into placements
    dict for {name entry} $device {
        dict set given $name 0
        dict set shares $name 0
    }
    foreach line [table $rows] {
        foreach token [lrange $line 2 end] {
            lassign [split $token :] name nf
            if {![dict exists $device $name]} {
                error "row [lindex $line 0] places $name, which is not in the device table"
            }
            if {$nf eq ""} {
                dict incr shares $name
            } else {
                dict incr given $name $nf
            }
        }
    }
    dict for {name entry} $device {
        set rest [expr {[dict get $entry ng] - [dict get $given $name]}]
        set count [dict get $shares $name]
        if {$count == 0 ? $rest != 0 : $rest <= 0 || $rest % $count != 0} {
            error "the placements of $name do not add up to its [dict get $entry ng] fingers"
        }
        set finger [expr {double([dict get $entry w]) / [dict get $entry ng]}]
        if {abs($finger / 0.005 - round($finger / 0.005)) > 1e-6} {
            error "$name has fingers of $finger um, off the 5 nm grid"
        }
    }
    set rowlist {}
    foreach line [table $rows] {
        set placements {}
        set tapnet [lindex $line 1]
        foreach token [lrange $line 2 end] {
            lassign [split $token :] name nf
            set entry [dict get $device $name]
            if {$nf eq ""} {
                set nf [expr {([dict get $entry ng] - [dict get $given $name]) / [dict get $shares $name]}]
            }
            if {[dict get $entry b] ne $tapnet} {
                error "$name has its bulk on [dict get $entry b], but row [lindex $line 0] is tied to $tapnet"
            }
            set finger [expr {double([dict get $entry w]) / [dict get $entry ng]}]
            lappend placements [list $name $nf [device_cell [dict get $entry type] $finger [dict get $entry l] $nf]]
        }
        lappend rowlist [dict create name [lindex $line 0] tap $tapnet placements $placements]
    }
    load $cell

    # widths and the nets each channel carries
    set width 0
    set up {}
    set down {}
    foreach row $rowlist {
        set length [expr {-$gap}]
        set rowup {}
        set rowdown [list [dict get $row tap]]
        set height 0
        foreach placement [dict get $row placements] {
            lassign $placement name nf geometry
            set length [expr {$length + [dict get $geometry right] - [dict get $geometry left] + $gap}]
            set height [expr {max($height, [dict get $geometry top] - [dict get $geometry bottom])}]
            set entry [dict get $device $name]
            lappend rowup [dict get $entry d] [dict get $entry g]
            lappend rowdown [dict get $entry s]
        }
        lappend up [lsort -unique $rowup]
        lappend down [lsort -unique $rowdown]
        set width [expr {max($width, $length + 2 * $tapreach)}]
        lappend lengths $length
        lappend heights $height
    }
    set rowcount [llength $rowlist]

    # channel c lies below row c: low band for the row below, high band for the row above
    set y 0
    for {set c 0} {$c <= $rowcount} {incr c} {
        set low [expr {$c > 0 ? [lindex $up [expr {$c - 1}]] : {}}]
        set high [expr {$c < $rowcount ? [lindex $down $c] : {}}]
        set low [lmap net $nets {expr {$net in $low ? $net : [continue]}}]
        set high [lmap net $nets {expr {$net in $high ? $net : [continue]}}]
        set size [expr {2 * $margin + ([llength $low] + [llength $high]) * $pitch}]
        if {[llength $low] > 0 && [llength $high] > 0} {
            set size [expr {$size + $bandgap}]
        }
        if {$c > 0 && $c < $rowcount && [dict get [lindex $rowlist $c] tap] ne [dict get [lindex $rowlist [expr {$c - 1}]] tap]} {
            set size [expr {max($size, $wellchannel)}]
        }
        set index 0
        foreach net $low {
            dict set track $c low $net [snap [expr {$y + $margin + ($index + 0.5) * $pitch}]]
            incr index
        }
        set index 0
        foreach net [lreverse $high] {
            dict set track $c high $net [snap [expr {$y + $size - $margin - ($index + 0.5) * $pitch}]]
            incr index
        }
        set y [expr {$y + $size}]
        if {$c < $rowcount} {
            lappend tapy [snap [expr {$y + $tapheight / 2.0}]]
            lappend base [snap [expr {$y + $tapheight + $tapgap}]]
            set y [expr {$y + $tapheight + $tapgap + [lindex $heights $c]}]
            lappend tops $y
        }
    }

    # devices, taps and stubs, row by row
    set stubs {}
    set index 0
    for {set r 0} {$r < $rowcount} {incr r} {
        set row [lindex $rowlist $r]
        set x [snap [expr {($width - [lindex $lengths $r]) / 2.0}]]
        set start $x
        set y0 [lindex $base $r]
        foreach placement [dict get $row placements] {
            lassign $placement name nf geometry
            set entry [dict get $device $name]
            set originx [snap [expr {$x - [dict get $geometry left]}]]
            set originy [snap [expr {$y0 - [dict get $geometry bottom]}]]
            box values 0 0 0 0
            getcell [dict get $geometry name] child 0 0 parent ${originx}um ${originy}um
            identify ${name}_$index
            incr index

            set step [dict get $geometry step]
            set half [expr {[dict get $geometry contact] / 2.0}]
            set center [expr {$originy + [dict get $geometry center]}]
            set gatey [expr {$originy + [dict get $geometry gatey]}]
            set first [expr {$originx + [dict get $geometry x0]}]
            set last [expr {$first + $nf * $step}]
            rect m1 $first [expr {$gatey - 0.08}] $last [expr {$gatey + 0.08}]
            for {set k 0} {$k <= $nf} {incr k} {
                set columnx [snap [expr {$first + $k * $step}]]

                # a column too short for the via endcaps gets its metal1 run on below the diffusion
                if {2 * $half < 0.29} {
                    rect m1 [expr {$columnx - 0.13}] [expr {$center - $half - 0.25}] [expr {$columnx + 0.13}] [expr {$center + $half}]
                    set topvia [snap [expr {$center - $half - 0.105}]]
                    set bottomvia $topvia
                } else {
                    set topvia [snap [expr {$center + $half - 0.145}]]
                    set bottomvia [snap [expr {$center - $half + 0.145}]]
                }

                # drains and gates leave upwards, sources downwards, and the gate via sits over a source column
                if {$k % 2 == 0} {
                    via1 $columnx $topvia 0
                    lappend stubs [list $columnx $topvia [expr {$r + 1}] low [dict get $entry d]]
                } else {
                    via1 $columnx $bottomvia 0
                    lappend stubs [list $columnx $bottomvia $r high [dict get $entry s]]
                    via1 $columnx [snap $gatey]
                    lappend stubs [list $columnx [snap $gatey] [expr {$r + 1}] low [dict get $entry g]]
                }
            }
            set x [expr {$x + [dict get $geometry right] - [dict get $geometry left] + $gap}]
        }
        set end [expr {$x - $gap}]

        # tap strip under the row, joined at both ends
        set tapnet [dict get $row tap]
        set ty [lindex $tapy $r]
        set contact [expr {$tapnet eq "vss" ? "psc" : "nsc"}]
        set diffusion [expr {$tapnet eq "vss" ? "psd" : "nsd"}]
        set left [expr {$start - $tapreach}]
        set right [expr {$end + $tapreach}]
        rect $diffusion $left [expr {$ty - $tapheight / 2.0}] $right [expr {$ty + $tapheight / 2.0}]
        rect $contact [expr {$left + 0.07}] [expr {$ty - 0.08}] [expr {$right - 0.07}] [expr {$ty + 0.08}]
        rect m1 [expr {$left + 0.02}] [expr {$ty - 0.13}] [expr {$right - 0.02}] [expr {$ty + 0.13}]
        foreach stubx [list [snap [expr {$start - $gap}]] [snap [expr {$end + $gap}]]] {
            via1 $stubx $ty 0
            lappend stubs [list $stubx $ty $r high $tapnet]
        }
        dict set extent $r [list $left $right]
    }

    # nwell over each run of pmos rows with one tap net
    for {set r 0} {$r < $rowcount} {incr r} {
        set tapnet [dict get [lindex $rowlist $r] tap]
        if {$tapnet eq "vss"} {
            continue
        }
        set first $r
        lassign [dict get $extent $r] left right
        while {$r + 1 < $rowcount && [dict get [lindex $rowlist [expr {$r + 1}]] tap] eq $tapnet} {
            incr r
            lassign [dict get $extent $r] rowleft rowright
            set left [expr {min($left, $rowleft)}]
            set right [expr {max($right, $rowright)}]
        }
        rect nwell [expr {$left - $wellmargin}] [expr {[lindex $tapy $first] - $tapheight / 2.0 - $wellmargin}] \
            [expr {$right + $wellmargin}] [expr {[lindex $tops $r] + $wellmargin}]
    }

    # metal2 stubs to their tracks
    set reach {}
    foreach stub $stubs {
        lassign $stub x viay c band net
        set tracky [dict get $track $c $band $net]
        rect m2 [expr {$x - 0.1}] [expr {min($viay, $tracky) - 0.145}] [expr {$x + 0.1}] [expr {max($viay, $tracky) + 0.145}]
        via v2 $x $tracky
        dict lappend reach "$c $band $net" $x
    }

    # trunks for nets with more than one track
    set spread {}
    set trunk {}
    dict for {key xs} $reach {
        dict lappend spread [lindex $key 2] $key
    }
    set trunked [lmap net $nets {expr {[dict exists $spread $net] && [llength [dict get $spread $net]] > 1 ? $net : [continue]}}]
    set trunkstep [expr {($width - 2 * $tapreach) / [llength $trunked]}]
    if {$trunkstep < $trunkpitch} {
        error "[llength $trunked] trunks do not fit in [format %.1f $width] um"
    }
    set index 0
    foreach net $trunked {
        set trunkx [snap [expr {$tapreach + ($index + 0.5) * $trunkstep}]]
        dict set trunk $net $trunkx
        set ys {}
        foreach key [dict get $spread $net] {
            lassign $key c band
            set tracky [dict get $track $c $band $net]
            lappend ys $tracky
            dict lappend reach $key $trunkx
            via v3 $trunkx $tracky
        }
        if {$net in $ports} {
            lappend ys 0.145
        }
        rect m4 [expr {$trunkx - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] \
            [expr {$trunkx + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
        incr index
    }

    # metal3 tracks
    dict for {key xs} $reach {
        lassign $key c band net
        set tracky [dict get $track $c $band $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]

        # a track that one via ends, or whose vias meet at the trunk, is stretched to the metal3 minimum area
        if {$x2 - $x1 < 0.75} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - 0.375}]
            set x2 [expr {$middle + 0.375}]
        }
        rect m3 $x1 [expr {$tracky - 0.1}] $x2 [expr {$tracky + 0.1}]
    }

    # port labels
    set index 1
    foreach port $ports {
        if {[dict exists $trunk $port]} {
            set x [dict get $trunk $port]
            box values [snap [expr {$x - 0.1}]]um 0um [snap [expr {$x + 0.1}]]um 0.2um
            label $port c metal4
        } else {
            set key [lindex [dict get $spread $port] 0]
            set x [lindex [dict get $reach $key] 0]
            set tracky [dict get $track {*}$key]
            box values [snap [expr {$x - 0.1}]]um [snap [expr {$tracky - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$tracky + 0.1}]]um
            label $port c metal3
        }
        port make $index
        incr index
    }

    # inner net names, plain labels, so that the extracted netlist keeps them
    foreach net $nets {
        if {$net in $ports || ![dict exists $spread $net]} {
            continue
        }
        set key [lindex [dict get $spread $net] 0]
        set x [lindex [dict get $reach $key] 0]
        set tracky [dict get $track {*}$key]
        box values [snap [expr {$x - 0.1}]]um [snap [expr {$tracky - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$tracky + 0.1}]]um
        label $net c metal3
    }

    select top cell
    lassign [select bbox] x1 y1 x2 y2
    puts [format "%s: %.2f x %.2f um, %.0f um2" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [expr {($x2 - $x1) * ($y2 - $y1)}]]

    # no gds while magic finds errors, so that make never takes a stale one as built
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        foreach {rule boxes} [drc listall why] {
            puts stderr "[llength $boxes] x $rule, first at [lindex $boxes 0]"
        }
        error "magic finds $errors drc errors"
    }
    gds write $output
}

if {[catch main message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
