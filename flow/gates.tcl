# the routed sequencer as kit cells, for ngspice
set output $::env(GATES_OUTPUT)
set subckt $::env(GATES_SUBCKT)
set ports $::env(GATES_PORTS)

read_db $::env(FLOW_DB)
set block [ord::get_db_block]

# well taps hold no devices, and 6_final.v leaves them out too. The database is not written back.
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "CORE_WELLTAP"} {
    odb::dbInst_destroy $inst
  }
}

# write_cdl leaves the fillers out. Names such as bias_en$_DFF_PN0_ can stay, because ngspice
# and signoff read a $ as a comment only after a blank.
write_cdl -masters $::env(CDL_MASTERS) $output

# pins of the written subcircuit, in its order
set stream [open $output r]
set header {}
while {[gets $stream line] >= 0} {
  if {[string match -nocase ".subckt *" $line]} {
    set header $line
  } elseif {$header ne {} && [string index $line 0] eq "+"} {
    append header " " [string range $line 1 end]
  } elseif {$header ne {}} {
    break
  }
}
close $stream
set words [regexp -all -inline {\S+} $header]
if {[llength $words] < 2} {
  error "no .SUBCKT line in $output"
}
set top [lindex $words 1]
set pins [lrange $words 2 end]

# supplies by their type, signals by name
set nodes {}
set signals {}
set supplies {}
foreach pin $pins {
  set bterm [$block findBTerm $pin]
  if {$bterm eq "NULL"} {
    error "pin $pin of $top is not a port of [$block getName]"
  }
  switch [$bterm getSigType] {
    POWER {
      lappend nodes vddd
      lappend supplies $pin
    }
    GROUND {
      lappend nodes vss
      lappend supplies $pin
    }
    default {
      regsub {^\\?([a-z_]+)\[([0-9]+)\]$} $pin {\1\2} node
      lappend nodes $node
      lappend signals $node
    }
  }
}
if {[lsort $signals] ne [lsort $ports] || [llength $supplies] != 2 || [lsort -unique $nodes] ne [lsort $nodes]} {
  error "$top has ports $pins, not one power, one ground and exactly $ports"
}

# wrapper in the benches' port order
set stream [open $output a]
puts $stream ""
puts $stream ".SUBCKT $subckt vddd vss $ports"
puts $stream "X$top $nodes $top"
puts $stream ".ENDS $subckt"
close $stream
