proc lepus::options {defaults required arguments} {
    if {[llength $arguments] % 2} {
        error "lepus: options come in pairs, got \"$arguments\""
    }
    set values $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![string match -* $key] || ![dict exists $defaults $name]} {
            error "lepus: unknown option $key"
        }
        dict set values $name $value
    }
    foreach name $required {
        if {[string trim [dict get $values $name]] eq ""} {
            error "lepus: -$name is required"
        }
    }
    return $values
}

# A length in um, as given, to whole nm on the 5 nm grid.
proc lepus::nm {name value {positive 1}} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e9}} finite] || !$finite} {
        error "lepus: -$name \"$value\" is not a number"
    }
    set exact [expr {$value * 1000.0}]
    set whole [expr {round($exact)}]
    if {abs($exact - $whole) > 1e-6 || $whole % 5} {
        error "lepus: -$name $value um is off the 5 nm grid"
    }
    if {$positive && $whole <= 0} {
        error "lepus: -$name $value um is not positive"
    }
    return $whole
}

proc lepus::count {name value least} {
    if {![string is integer -strict $value]} {
        error "lepus: -$name \"$value\" is not a whole number"
    }
    if {$value < $least} {
        error "lepus: -$name $value is below $least"
    }
    return [expr {int($value)}]
}

proc lepus::flag {name value} {
    if {![string is boolean -strict $value]} {
        error "lepus: -$name \"$value\" is not 0 or 1"
    }
    return [expr {$value ? 1 : 0}]
}

proc lepus::validate_kit {kit} {
    if {$kit ne $lepus::kit} {
        error "lepus: -kit $kit is not supported; the library draws for $lepus::kit only"
    }
    if {[info commands tech] ne "" && ![catch {tech name} loaded] && $loaded ne $kit} {
        error "lepus: Magic has technology $loaded loaded, not $kit"
    }
}

proc lepus::validate_device {device} {
    variable devices
    if {![dict exists $devices $device]} {
        error "lepus: -device $device is unknown; known: [dict keys $devices]"
    }
    if {![dict get $devices $device drawn]} {
        error "lepus: -device $device has no generator yet"
    }
}

# Finger width and length (nm) against the kit's least size and its model bins.
proc lepus::validate_size {device w l} {
    variable bins
    set wmin [device_info $device wmin]
    set lmin [device_info $device lmin]
    if {$w < $wmin} {
        error "lepus: -w [um $w] um is below the least finger width [um $wmin] um of $device"
    }
    if {$l < $lmin} {
        error "lepus: -l [um $l] um is below the least length [um $lmin] um of $device"
    }
    foreach row [dict get $bins $device] {
        lassign $row low high narrow wide
        if {$l >= $low && $l <= $high && $w >= $narrow && $w <= $wide} {
            return
        }
    }
    error "lepus: -w [um $w] um with -l [um $l] um falls in no model bin of $device"
}

proc lepus::validate_name {name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "lepus: -name \"$name\" is not a plain cell name"
    }
}

# nm as um for messages, 150 as 0.15
proc lepus::um {nm} {
    return [format %g [expr {$nm / 1000.0}]]
}

# 0.15 um becomes 0p15 in cell names.
proc lepus::size_tag {nm} {
    return [string map {. p} [um $nm]]
}
