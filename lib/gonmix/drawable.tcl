package require Tcl 8.6
package provide gonmix::drawable 0.1

namespace eval ::gonmix::drawable {
    namespace export ranges check

    # Entry, key, kind, least, greatest and grid in um. The least values
    # are the kit's (SG13G2 Process Specification, sections 2.8 and 3.1,
    # and the kit's PCell limits); the mirror's 1 um length is the
    # architecture's; the greatest values are what the layout generator
    # places, held by the range cells in the sign-off configuration. Each
    # mirror device has its own finger width, so that finger counts alone
    # need not hold the mirror's ratio. The PCell draws a finger under
    # 0.3 um or off the 10 nm grid with no contacts. The RF pair is drawn as
    # units of nx emitters in parallel, each an instance of its own, since
    # the kit's npn13G2 draws its mismatch per instance whatever its Nx.
    variable ranges {
        q1 nx {whole 1 10}
        q1 units {whole 1 8}
        q2 nx {whole 1 10}
        q2 units {whole 1 8}
        q3 nx {whole 1 10}
        q4 nx {whole 1 10}
        q5 nx {whole 1 10}
        q6 nx {whole 1 10}
        load w {length 0.5 2.0 0.005}
        load l {length 0.5 4.0 0.005}
        degeneration w {length 0.5 10.0 0.005}
        degeneration l {length 0.5 2.0 0.005}
        rf_termination w {length 0.5 10.0 0.005}
        rf_termination l {length 0.5 2.0 0.005}
        lo_termination w {length 0.5 10.0 0.005}
        lo_termination l {length 0.5 2.0 0.005}
        lo_replica units {whole 1 40}
        rf_replica units {whole 1 40}
        mirror l {length 1.0 4.0 0.005}
        mirror reference {whole 1 8}
        mirror reference_w {length 0.3 10.0 0.01}
        mirror tail {whole 1 100}
        mirror tail_w {length 0.3 10.0 0.01}
        mirror bias {whole 1 8}
        mirror bias_w {length 0.3 10.0 0.01}
    }

    # Decimal digits only: Tcl would read 0x10 and 1e1 as numbers, which
    # the netlist would then carry to ngspice as they stand.
    variable whole_number {^(0|[1-9][0-9]*)$}
    variable length_number {^[0-9]+(\.[0-9]+)?$}
}

proc ::gonmix::drawable::ranges {} {
    variable ranges
    return $ranges
}

proc ::gonmix::drawable::entries {} {
    variable ranges
    set found {}
    foreach {entry key range} $ranges {
        if {$entry ni $found} {
            lappend found $entry
        }
    }
    return $found
}

proc ::gonmix::drawable::keys {entry} {
    variable ranges
    set found {}
    foreach {name key range} $ranges {
        if {$name eq $entry} {
            lappend found $key
        }
    }
    return $found
}

proc ::gonmix::drawable::range {entry key} {
    variable ranges
    foreach {name name_key range} $ranges {
        if {$name eq $entry && $name_key eq $key} {
            return $range
        }
    }
    return -code error -errorcode {GONMIX DRAWABLE} "no drawable range for $entry $key"
}

# The reason why a value can't be drawn, or "" when it can
proc ::gonmix::drawable::refusal {entry key value} {
    variable whole_number
    variable length_number
    lassign [range $entry $key] kind least greatest grid

    if {$kind eq "whole"} {
        if {![regexp $whole_number $value]} {
            return "$entry $key is not a whole number: '$value'"
        }
        if {$value < $least || $value > $greatest} {
            return "$entry $key $value is outside the drawable $least to $greatest"
        }
        return ""
    }

    if {![regexp $length_number $value]} {
        return "$entry $key is not a length in um: '$value'"
    }
    if {$value < $least - 1e-9} {
        return "$entry $key $value um is below the drawable $least to $greatest um"
    }
    if {$value > $greatest + 1e-9} {
        return "$entry $key $value um is above the drawable $least to $greatest um"
    }
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        return "$entry $key $value um is off the [expr {round($grid * 1000)}] nm grid"
    }
    return ""
}

proc ::gonmix::drawable::check {entry key value} {
    set reason [refusal $entry $key $value]
    if {$reason ne ""} {
        return -code error -errorcode {GONMIX DRAWABLE} $reason
    }
    return $value
}
