read_db $::env(FLOW_RESULTS)/6_final.odb

# the flow's 6_final.v leaves out every physical cell, antenna diodes too, but a diode's pin sits
# on a signal net and needs its activity from the dump, so only cells with supply pins alone go
set removed {}
foreach library [[ord::get_db] getLibs] {
  foreach master [$library getMasters] {
    set signals 0
    foreach mterm [$master getMTerms] {
      if {[$mterm getSigType] ni {POWER GROUND}} {
        incr signals
      }
    }
    if {$signals == 0} {
      lappend removed [$master getName]
    }
  }
}

write_verilog -remove_cells $removed $::env(POWER_NETLIST)
