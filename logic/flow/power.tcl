set results $::env(FLOW_RESULTS)

puts "power_corner $::env(POWER_CORNER)"
puts "power_window $::env(POWER_WINDOW)"
puts "power_liberty $::env(FLOW_LIBERTY)"
puts "power_database $results/6_final.odb"
puts "power_vcd $::env(POWER_VCD)"

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

read_vcd -scope adc_logic_power_tb/dut $::env(POWER_VCD)
report_activity_annotation

# a port and the cell pins on its net carry one signal, so their activities must agree
set checked 0
set mismatched 0
foreach port [get_ports *] {
  if {[get_property $port direction] ni {input output}} {
    continue
  }
  set activity [get_property $port activity]
  set pins [get_pins -quiet -of_objects [get_nets -quiet [get_full_name $port]]]
  if {[llength $pins] == 0} {
    puts "port [get_full_name $port] has no cell pins on its net"
    incr mismatched
  }
  foreach pin $pins {
    set other [get_property $pin activity]
    incr checked
    set density [lindex $activity 0]
    set scale [expr {max(abs($density), 1.0)}]
    if {abs($density - [lindex $other 0]) > 1e-6 * $scale
        || abs([lindex $activity 1] - [lindex $other 1]) > 1e-6} {
      if {$mismatched < 10} {
        puts "port [get_full_name $port] $activity, pin [get_full_name $pin] $other"
      }
      incr mismatched
    }
  }
}
puts "power_port_pins_checked $checked"
puts "power_port_pins_mismatched $mismatched"

report_power -digits 6
