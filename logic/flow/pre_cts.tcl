# The RTL gives each clock edge its own driver cell. Cloning fall_driver next to its
# flip-flops crashes OpenROAD on the hierarchical database (signal 11 in
# cloneClkInverter), so the clock tree is built behind the one inverter instead.
proc repair_clock_inverters {} {
  puts "repair_clock_inverters skipped: fall_driver is kept"
}
