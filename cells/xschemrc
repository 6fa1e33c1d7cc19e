# ============================================================================
# xschemrc   Library paths and batch netlisting for the leaf cells
# ============================================================================

# The environment may name another kit, and the kit's file reads env(PDK).
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
# Batch netlist of one cell
# ----------------------------------------------------------------------------

# xschem puts the symbol's template parameters only on the .subckt line of a
# cell placed below the top level. The cell is therefore placed alone in an
# empty top, and split_files writes its .subckt to netlist_dir/CELL.spice.
proc netlist_cell {cell} {
  global netlist_dir split_files
  set split_files 1
  xschem clear force
  xschem instance $cell.sym 0 0 0 0 {name=x1}
  set pins [xschem instance_pins x1]
  if {$pins eq {}} {
    puts stderr "netlist_cell: $cell.sym not found or without pins"
    exit 1
  }
  foreach pin $pins {
    lassign [xschem instance_pin_coord x1 name $pin] number x y
    xschem instance iopin.sym $x $y 0 0 "name=p$number lab=$pin"
  }
  xschem set netlist_name .$cell.top
  xschem netlist
  file delete [file join $netlist_dir .$cell.top]
}
