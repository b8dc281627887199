package ifneeded gonmix::drawable 0.1 [list source [file join $dir drawable.tcl]]
package ifneeded gonmix::sizes 0.1 [list source [file join $dir sizes.tcl]]
package ifneeded gonmix::netlist 0.1 [list source [file join $dir netlist.tcl]]
package ifneeded gonmix::characterise 0.1 [list source [file join $dir characterise.tcl]]
