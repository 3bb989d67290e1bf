# Key and value checks shared by the dicts

namespace eval meltap::keys {
    namespace export check
}

# Refuse a dict that is not pairs, lacks a key, has an unknown one or holds a value that is not a number
proc meltap::keys::check {prefix noun dict required optional} {
    if {[catch {dict size $dict}]} {
        error "$prefix: the dict is not a list of key and value pairs: '$dict'"
    }
    foreach key $required {
        if {![dict exists $dict $key]} {
            error "$prefix: key '$key' is missing"
        }
    }
    foreach key [dict keys $dict] {
        if {$key ni $required && $key ni $optional} {
            error "$prefix: key '$key' is not a key of the $noun"
        }
    }
    dict for {key value} $dict {
        if {![string is double -strict $value]} {
            error "$prefix: key '$key' is '$value', which is not a number"
        }
    }
}

# Refuse a length off the layout grid
proc meltap::keys::on_grid {prefix key value {grid 0.005}} {
    if {abs($value / $grid - round($value / $grid)) > 1e-6} {
        error "$prefix: key '$key' is $value um, off the $grid um grid"
    }
}

package provide meltap::keys 0.1
