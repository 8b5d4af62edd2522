# Outer DAC core: sixteen Ru1 resistors as a common centroid, with the reference, steering and dump
# switches of each unit in two rows beside the array.
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dac_core.tcl

set out [expr {[info exists env(DAC_CORE_GDS)] ? $env(DAC_CORE_GDS) : "build/layout/dac_core.gds"}]
file mkdir [file dirname $out]

# RESISTOR ARRAY
# Each Ru1 is two equal segments in series. Resistor k (2u + 0 for the P side of unit u, 2u + 1 for
# the N side) has its reference end in column k and its steering end in column 31 - k, and the two
# bottoms are joined, so every resistor and every unit is centred on the array's middle.
set segment_l 164.49                          ;# two heads and 0.247 um of body per extra segment
set pitch 1.17                                ;# generator's strip pitch for w = 0.69
set columns 34                                ;# 32 segments and a dummy at each end
set half_poly [expr {$segment_l / 2.0 + 2.08}]
set pad_offset [expr {$half_poly - 1.0825}]   ;# centre of each head's metal1 pad

# Switch rows, device kinds and the gencell parameters that the geometry below was taken from
array set kind_device {
  nref  nfet_01v8_lvt
  pref  pfet_01v8
  steer pfet_01v8_lvt
  dumpn nfet_01v8_lvt
  dumpp pfet_01v8_lvt
}
array set kind_params {
  nref  {w 6 l 0.15 nf 4}
  pref  {w 6 l 0.15 nf 2}
  steer {w 6 l 0.35 nf 4}
  dumpn {w 6 l 0.15 nf 1}
  dumpp {w 12 l 0.35 nf 1}
}
# half width and half height of each device with its guard ring
array set kind_half {
  nref  {1.74 3.995}
  pref  {1.315 4.095}
  steer {2.115 4.095}
  dumpn {1.0 3.995}
  dumpp {1.155 7.095}
}
# source and drain strip centres, then gate pads as {x y}
array set kind_strips {
  nref  {-0.96 -0.48 0 0.48 0.96}
  pref  {-0.48 0 0.48}
  steer {-1.28 -0.64 0 0.64 1.28}
  dumpn {-0.22 0.22}
  dumpp {-0.32 0.32}
}
array set kind_gates {
  nref  {{-0.24 3.275} {0.72 3.275} {-0.72 -3.275} {0.24 -3.275}}
  pref  {{0.24 3.32} {-0.24 -3.32}}
  steer {{-0.96 3.32} {-0.32 3.32} {0.32 3.32} {0.96 3.32} {-0.96 -3.32} {-0.32 -3.32} {0.32 -3.32} {0.96 -3.32}}
  dumpn {{0 3.275} {0 -3.275}}
  dumpp {{0 6.32} {0 -6.32}}
}
array set kind_ring {
  nref  0
  pref  1.05
  steer 1.85
  dumpn 0
  dumpp 0.89
}

# HELPERS
# Every corner goes onto the 5 nm grid; a contact that rounds below its size gets no cut.
proc grid {value} {
  return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
  box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
  paint $layer
}

# metal1 to metal2 at a point; the metal1 patch is narrow enough to sit on a 0.23 um strip
proc via12 {x y} {
  set x [expr {round($x * 200.0) / 200.0}]
  set y [expr {round($y * 200.0) / 200.0}]
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
  rect metal2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
  rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via23 {x y} {
  set x [expr {round($x * 200.0) / 200.0}]
  set y [expr {round($y * 200.0) / 200.0}]
  rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# local interconnect ring to metal1
proc via_li {x y} {
  set x [expr {round($x * 200.0) / 200.0}]
  set y [expr {round($y * 200.0) / 200.0}]
  rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
}

proc hbar {layer x1 x2 y {width 0.3}} {
  set h [expr {$width / 2.0}]
  rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vbar {layer x y1 y2 {width 0.4}} {
  set h [expr {$width / 2.0}]
  rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc pin {name layer x y} {
  box [grid $x] [grid $y] [grid $x] [grid $y]
  label $name c $layer
}

# Place a generated device with its centre at (x, y) and check its size against the table.
proc device {kind name x y} {
  global kind_device kind_params kind_half
  box 0 0 0 0
  eval magic::gencell sky130::sky130_fd_pr__$kind_device($kind) $name $kind_params($kind) guard 1
  select cell $name
  lassign [box values] x1 y1 x2 y2
  set width [expr {($x2 - $x1) * 0.005}]
  set height [expr {($y2 - $y1) * 0.005}]
  lassign $kind_half($kind) hw hh
  # implant margins add up to 0.11 um on an nfet's outline
  if {$width < 2 * $hw - 0.01 || $width > 2 * $hw + 0.12 || $height < 2 * $hh - 0.01 || $height > 2 * $hh + 0.12} {
    puts stderr "dac_core: $name is $width x $height um, the table expects [expr {2 * $hw}] x [expr {2 * $hh}]"
    exit 1
  }
  move to [grid [expr {$x - $width / 2.0}]] [grid [expr {$y - $height / 2.0}]]

  # the generator's gate pads are below the metal1 minimum area until something lands on them
  global kind_gates
  foreach g $kind_gates($kind) {
    lassign $g gx gy
    set py [expr {$y + $gy + ($gy > 0 ? 0.13 : -0.13)}]
    rect metal1 [expr {$x + $gx - 0.2}] [expr {$py - 0.2}] [expr {$x + $gx + 0.2}] [expr {$py + 0.2}]
  }
}

# Join the strips of one terminal to a metal2 bar at height y (relative to the device row).
# parity 0 takes the even strips (source), 1 the odd ones (drain).
proc strips_to {kind x y parity bar_y} {
  global kind_strips
  set index 0
  set xs {}
  foreach s $kind_strips($kind) {
    if {$index % 2 == $parity} {
      via12 [expr {$x + $s}] [expr {$y + $bar_y}]
      lappend xs [expr {$x + $s}]
    }
    incr index
  }
  return $xs
}

# Bring every gate pad on one side (top 1, bottom -1) to a metal2 bar 0.18 um beyond the pads.
proc gates_to {kind x y side} {
  global kind_gates
  set xs {}
  foreach g $kind_gates($kind) {
    lassign $g gx gy
    if {$gy * $side < 0} continue
    set py [expr {$y + $gy + $side * 0.13}]
    rect metal1 [expr {$x + $gx - 0.2}] [expr {$py - 0.2}] [expr {$x + $gx + 0.2}] [expr {$py + 0.2}]
    rect metal2 [expr {$x + $gx - 0.2}] [expr {$py - 0.15}] [expr {$x + $gx + 0.2}] [expr {$py + 0.15}]
    rect m2contact [expr {$x + $gx - 0.13}] [expr {$py - 0.13}] [expr {$x + $gx + 0.13}] [expr {$py + 0.13}]
    lappend xs [expr {$x + $gx}]
  }
  return [list $xs $py]
}

# n-well guard ring of a pfet to the supply bar on both sides
proc ring_to {kind x y bar_y} {
  global kind_ring
  set r $kind_ring($kind)
  if {$r == 0} return
  foreach side {-1 1} {
    via_li [expr {$x + $side * $r}] [expr {$y + $bar_y}]
    via12 [expr {$x + $side * $r}] [expr {$y + $bar_y}]
  }
}

proc span {values} {
  return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

load dac_core
snap internal

# ARRAY
# One generated strip a column, all tops on one line, so a column's length moves only its bottom head.
set x_array 0.0
set y_array 0.0
set strip_top [expr {$y_array + $half_poly}]

proc column_x {column} {
  global x_array pitch columns
  return [expr {$x_array + ($column + 1 - ($columns - 1) / 2.0) * $pitch}]
}

set column_bottom {}
for {set i 0} {$i < $columns} {incr i} {
  set length $segment_l
  set cx [column_x [expr {$i - 1}]]
  box 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 ru$i w 0.69 l $length nx 1 snake 0 guard 0
  select cell ru$i
  move to [grid [expr {$cx - 0.345}]] [grid [expr {$strip_top - $length - 4.16}]]
  lappend column_bottom [expr {round(($strip_top - $length - 4.16 + 1.0825) * 200.0) / 200.0}]
}
set y_top [expr {round(($strip_top - 1.0825) * 200.0) / 200.0}]
set y_bottom [expr {round(($y_array - $pad_offset) * 200.0) / 200.0}]

# Substrate taps beside the dummies carry VSSA
set ring_x [expr {$x_array + (($columns - 1) / 2.0) * $pitch + 0.345 + 1.05}]
foreach side {-1 1} {
  set x1 [expr {$side * $ring_x - 0.25}]
  set x2 [expr {$side * $ring_x + 0.25}]
  set y1 [expr {$y_bottom - 1.0}]
  set y2 [expr {$y_top + 1.0}]
  rect psubstratepdiff $x1 $y1 $x2 $y2
  rect psubstratepcontact [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
  rect locali $x1 $y1 $x2 $y2
  rect viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
  rect metal1 $x1 $y1 $x2 $y2
}

# Dummies: both heads to the taps
foreach side {-1 1} column {-1 32} {
  set dx [column_x $column]
  foreach yy [list $y_top [lindex $column_bottom [expr {$column + 1}]]] {
    rect metal1 [expr {min($dx, $side * $ring_x) - 0.2}] [expr {$yy - 0.2}] [expr {max($dx, $side * $ring_x) + 0.2}] [expr {$yy + 0.2}]
  }
}
pin VSSA metal1 [expr {-$ring_x}] $y_array

# Bottom joins: column k to column 31 - k on track k below the array
set join_pitch 0.7
for {set k 0} {$k < 16} {incr k} {
  set ty [expr {$y_bottom - 3.0 - $k * $join_pitch}]
  foreach column [list $k [expr {31 - $k}]] {
    set cx [column_x $column]
    vbar metal1 $cx [lindex $column_bottom [expr {$column + 1}]] $ty 0.4
    via12 $cx $ty
  }
  hbar metal2 [column_x $k] [column_x [expr {31 - $k}]] $ty
}

# SWITCH COLUMNS
# Each unit's switches form one short row; the reference rows are stacked left of the array and the
# steering rows right of it, unit 0 at the top. Unit ends rise from the heads to a track above the
# array, run out on metal2 and come down a vertical channel on metal3 beside their own column.
set gap 1.4
# Tracks and channels of the unit ends at twice the metal pitch: at 0.7 and 0.8 um the P and N
# ends of a unit coupled 7.6 fF to each other and 2 to 4 fF to the next unit's ends, and the
# capacitance of the ends carries part of the charge that a park moves.
set track_pitch 1.4
set channel_pitch 1.6
set channel_base [expr {$y_top + 3.0}]
set crossover_y [expr {$channel_base + 16 * $track_pitch + 1.5}]
set bar_vrefp 2.4
set bar_vrefn -2.4
set bar_out 1.5
set bar_gate 1.5
set bar_rp 0.6

proc channel_x {side k} {
  global ring_x channel_pitch
  return [expr {$side * ($ring_x + 2.0 + $channel_pitch * $k)}]
}

proc track_y {k} {
  global channel_base track_pitch
  return [expr {$channel_base + $k * $track_pitch}]
}

# One unit end from its head to the bar of its row
proc unit_end {side column k bar_x bar_y} {
  global y_top
  set cx [column_x $column]
  set ty [track_y $k]
  set vx [channel_x $side $k]
  vbar metal1 $cx $y_top $ty 0.4
  via12 $cx $ty
  hbar metal2 $cx $vx $ty
  via23 $vx $ty
  vbar metal3 $vx $ty $bar_y 0.4
  via23 $vx $bar_y
  hbar metal2 $bar_x $vx $bar_y
}

# REFERENCE COLUMN
# left to right in each row: MRPP, MRPN, MRNN, MRNP
set ref_right [expr {-([channel_x 1 16] + 1.5)}]          ;# 1.5 um beyond the last channel
set x_np [expr {$ref_right - 1.315}]
set x_nn [expr {$x_np - 1.315 - $gap - 1.74}]
set x_pn [expr {$x_nn - 1.74 - $gap - 1.74}]
set x_pp [expr {$x_pn - 1.74 - $gap - 1.315}]
set ref_left [expr {$x_pp - 1.315}]
set spine_vrefp [expr {$ref_left - 1.0}]
set spine_vrefn [expr {$ref_left - 2.0}]
set ref_pins [expr {$ref_left - 3.0}]
set ref_pitch 9.6

for {set u 0} {$u < 8} {incr u} {
  set y [expr {$y_top - 6.0 - $u * $ref_pitch}]
  device pref xmrpp$u $x_pp $y
  device nref xmrpn$u $x_pn $y
  device nref xmrnn$u $x_nn $y
  device pref xmrnp$u $x_np $y

  # supplies
  strips_to pref $x_pp $y 0 $bar_vrefp
  strips_to pref $x_np $y 0 $bar_vrefp
  ring_to pref $x_pp $y $bar_vrefp
  ring_to pref $x_np $y $bar_vrefp
  hbar metal2 $spine_vrefp [expr {$x_np + 1.05}] [expr {$y + $bar_vrefp}]
  via23 $spine_vrefp [expr {$y + $bar_vrefp}]
  strips_to nref $x_pn $y 0 $bar_vrefn
  strips_to nref $x_nn $y 0 $bar_vrefn
  hbar metal2 $spine_vrefn [expr {$x_nn + 0.96}] [expr {$y + $bar_vrefn}]
  via23 $spine_vrefn [expr {$y + $bar_vrefn}]

  # RP above the middle and RN below it, both out to the channel
  strips_to pref $x_pp $y 1 $bar_rp
  strips_to nref $x_pn $y 1 $bar_rp
  strips_to nref $x_nn $y 1 [expr {-$bar_rp}]
  strips_to pref $x_np $y 1 [expr {-$bar_rp}]
  unit_end -1 [expr {2 * $u}] [expr {2 * $u}] $x_pp [expr {$y + $bar_rp}]
  unit_end -1 [expr {2 * $u + 1}] [expr {2 * $u + 1}] [expr {$x_nn - 0.48}] [expr {$y - $bar_rp}]

  # gates D (MRPP, MRPN) and DB (MRNN, MRNP), joined top to bottom in the gap of each pair
  foreach {name a ka b kb pin_y} [list D$u $x_pp pref $x_pn nref $bar_gate DB$u $x_nn nref $x_np pref [expr {-$bar_gate}]] {
    set join [expr {round(($a + $b) * 100.0) / 200.0}]
    foreach side {1 -1} {
      lassign [gates_to $ka $a $y $side] xa ya
      lassign [gates_to $kb $b $y $side] xb yb
      hbar metal2 {*}[span [concat $xa $join]] $ya
      hbar metal2 {*}[span [concat $xb $join]] $yb
      set yy [expr {$side > 0 ? max($ya, $yb) : min($ya, $yb)}]
      vbar metal2 $join $ya $yb 0.3
      via23 $join $yy
    }
    vbar metal3 $join [expr {$y - 3.45}] [expr {$y + 3.45}] 0.4
    via23 $join [expr {$y + $pin_y}]
    hbar metal2 $ref_pins $join [expr {$y + $pin_y}]
    pin $name metal2 $ref_pins [expr {$y + $pin_y}]
  }
}
set ref_bottom [expr {$y_top - 6.0 - 7 * $ref_pitch}]
vbar metal3 $spine_vrefp $crossover_y [expr {$ref_bottom + $bar_vrefp}] 0.4
vbar metal3 $spine_vrefn [expr {$ref_bottom + $bar_vrefn}] [expr {$y_top - 6.0 + $bar_vrefn}] 0.4
pin VREFN metal3 $spine_vrefn [expr {$ref_bottom + $bar_vrefn}]

# STEERING COLUMN
# left to right in each row: MPSP, MNDMP, MPDMP, MPSN
set st_left [expr {[channel_x 1 16] + 1.5}]
set x_sp [expr {$st_left + 2.115}]
set x_dn [expr {$x_sp + 2.115 + $gap + 1.0}]
set x_dp [expr {$x_dn + 1.0 + $gap + 1.155}]
set x_sn [expr {$x_dp + 1.155 + $gap + 2.115}]
set st_right [expr {$x_sn + 2.115}]
set spine_st_vrefp [expr {$st_right + 1.0}]
set spine_outp [expr {$st_right + 2.0}]
set spine_outn [expr {$st_right + 3.0}]
set st_pins [expr {$st_right + 4.0}]
set st_pitch 15.6

for {set u 0} {$u < 8} {incr u} {
  set y [expr {$y_top - 9.0 - $u * $st_pitch}]
  device steer xmpsp$u $x_sp $y
  device dumpn xmndmp$u $x_dn $y
  device dumpp xmpdmp$u $x_dp $y
  device steer xmpsn$u $x_sn $y

  # wells to VREFP
  ring_to steer $x_sp $y $bar_vrefp
  ring_to dumpp $x_dp $y $bar_vrefp
  ring_to steer $x_sn $y $bar_vrefp
  hbar metal2 [expr {$x_sp - 1.85}] $spine_st_vrefp [expr {$y + $bar_vrefp}]
  via23 $spine_st_vrefp [expr {$y + $bar_vrefp}]

  # summing-node sides on the inner strips, unit sides on the outer ones
  strips_to steer $x_sp $y 1 $bar_out
  hbar metal2 [expr {$x_sp - 0.64}] $spine_outp [expr {$y + $bar_out}]
  via23 $spine_outp [expr {$y + $bar_out}]
  strips_to steer $x_sn $y 1 [expr {-$bar_out}]
  hbar metal2 [expr {$x_sn - 0.64}] $spine_outn [expr {$y - $bar_out}]
  via23 $spine_outn [expr {$y - $bar_out}]

  set ap [concat [strips_to steer $x_sp $y 0 $bar_rp] [strips_to dumpn $x_dn $y 0 $bar_rp] [strips_to dumpp $x_dp $y 0 $bar_rp]]
  set an [concat [strips_to dumpn $x_dn $y 1 [expr {-$bar_rp}]] [strips_to dumpp $x_dp $y 1 [expr {-$bar_rp}]] [strips_to steer $x_sn $y 0 [expr {-$bar_rp}]]]
  unit_end 1 [expr {31 - 2 * $u}] [expr {2 * $u}] [lindex [span $ap] 1] [expr {$y + $bar_rp}]
  unit_end 1 [expr {30 - 2 * $u}] [expr {2 * $u + 1}] [lindex [span $an] 1] [expr {$y - $bar_rp}]

  # PK on the steering pfets and the dump nfet, PKB on the dump pfet
  set pk {}
  foreach {kind xx} [list steer $x_sp dumpn $x_dn steer $x_sn] {
    lassign [gates_to $kind $xx $y 1] xs py
    set pk [concat $pk $xs]
  }
  hbar metal2 [lindex [span $pk] 0] $st_pins $py
  pin PK$u metal2 $st_pins $py
  lassign [gates_to dumpp $x_dp $y 1] xs py
  hbar metal2 $x_dp $st_pins $py
  pin PKB$u metal2 $st_pins $py
}
set st_bottom [expr {$y_top - 9.0 - 7 * $st_pitch}]
vbar metal3 $spine_st_vrefp $crossover_y [expr {$st_bottom + $bar_vrefp}] 0.4
vbar metal3 $spine_outp [expr {$st_bottom + $bar_out}] [expr {$y_top - 9.0 + $bar_out}] 0.4
vbar metal3 $spine_outn [expr {$st_bottom - $bar_out}] [expr {$y_top - 9.0 - $bar_out}] 0.4
pin OUTP metal3 $spine_outp [expr {$st_bottom + $bar_out}]
pin OUTN metal3 $spine_outn [expr {$st_bottom - $bar_out}]

# VREFP over the array from one column to the other
via23 $spine_vrefp $crossover_y
via23 $spine_st_vrefp $crossover_y
hbar metal2 $spine_vrefp $spine_st_vrefp $crossover_y
pin VREFP metal2 0 $crossover_y

# VDDA is a port of the cell with no device on it
rect metal1 [expr {-$ring_x - 3.0}] [expr {$y_bottom - 16.0}] [expr {-$ring_x - 1.0}] [expr {$y_bottom - 15.0}]
pin VDDA metal1 [expr {-$ring_x - 2.0}] [expr {$y_bottom - 15.5}]

select top cell
port makeall
gds write $out
quit -noprompt
