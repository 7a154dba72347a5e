package provide epsid::filekind 0.1

namespace eval epsid::filekind {
    variable kinds {}
    variable required {file conditions fields read write check}
    variable optional {wanted absent needs}
    variable conditions {cell nominal run}
}

# A kind of file under OUT/cells/CELL/, declared beside the stage that
# writes it:
#   file        name in the cell folder, TAG standing for the corner tag
#   conditions  what the file records of its run: cell alone, nominal (the
#               typical corner at the kit's nominal voltage, whatever the run
#               is) or run (the run's corner tag and exact supply)
#   fields      record fields that reading the file fills
#   read        text -> dict of those fields and made {cell corner vdd}
#   write       fields made -> text
#   check       fields record settings -> problem texts, with the record
#               holding the kinds read before this one
#   needs       optional, record fields that the check reads, which a kind
#               read or written before this one must fill; the flow refuses
#               a record without them before the check runs
#   wanted      optional, settings cell -> whether a cell reads the file
#   absent      optional, record text -> record for a file that is not
#               there (without it a missing file leaves the cell out)
proc epsid::filekind::declare {name definition} {
    variable kinds
    variable required
    variable optional
    variable conditions
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "file kind '$name' is not a lower-case name"
    }
    if {[catch {dict size $definition}]} {
        error "file kind $name: the definition is not a dictionary"
    }
    foreach field $required {
        if {![dict exists $definition $field]} {
            error "file kind $name has no '$field'"
        }
    }
    foreach field [dict keys $definition] {
        if {$field ni $required && $field ni $optional} {
            error "file kind $name has the unknown field '$field'"
        }
    }
    if {[dict get $definition conditions] ni $conditions} {
        error "file kind $name: conditions must be one of [join $conditions {, }]"
    }
    set file [dict get $definition file]
    if {![regexp {^[A-Za-z0-9_.]+$} $file]} {
        error "file kind $name: '$file' is not a plain file name"
    }
    dict for {other known} $kinds {
        if {$other ne $name && [dict get $known file] eq $file} {
            error "file kind $name: $file is already the file of $other"
        }
    }
    dict set kinds $name $definition
    return $name
}

proc epsid::filekind::known {name} {
    variable kinds
    dict exists $kinds $name
}

proc epsid::filekind::names {} {
    variable kinds
    dict keys $kinds
}

proc epsid::filekind::field {name field} {
    variable kinds
    if {![dict exists $kinds $name]} {
        error "unknown file kind '$name'"
    }
    if {![dict exists $kinds $name $field]} {
        return ""
    }
    dict get $kinds $name $field
}
