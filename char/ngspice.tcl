# ----------------------------------------------------------------------------
# ngspice.tcl      run decks in a worker pool and read their results
# ----------------------------------------------------------------------------

namespace eval ngspice {
    variable running 0
    variable queue {}
    variable results [dict create]
    variable limit 1
    variable started [dict create]
    variable elapsed [dict create]
}

# workers: CHAR_JOBS if set, else the machine's processor count
proc ngspice::workers {} {
    if {[info exists ::env(CHAR_JOBS)] && [string is integer -strict $::env(CHAR_JOBS)] && $::env(CHAR_JOBS) > 0} {
        return $::env(CHAR_JOBS)
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# .spiceinit of a run folder: one thread, and the kit's compact models
proc ngspice::spiceinit {folder} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1"
    foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi} {
        puts $file "osdi '[file join $osdi $model]'"
    }
    close $file
}

# run every job {folder deck_text}, at most limit at once; returns a dict
# folder -> log text, or raises an error naming every run that failed
proc ngspice::run_all {jobs {limit 0}} {
    variable queue $jobs
    variable running 0
    variable results [dict create]
    variable failures {}
    variable done 0
    set ngspice::limit [expr {$limit > 0 ? $limit : [workers]}]

    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    foreach job $jobs {
        lassign $job folder text
        file delete -force $folder
        file mkdir $folder
        spiceinit $folder
        set file [open [file join $folder deck.sp] w]
        puts -nonewline $file $text
        close $file
    }

    set total [llength $jobs]
    start_more
    while {$ngspice::done < $total} {
        vwait ngspice::done
    }
    if {[llength $failures] > 0} {
        error "ngspice failed in [llength $failures] of $total runs: [join $failures {; }]"
    }
    return $results
}

proc ngspice::start_more {} {
    variable queue
    variable running
    variable limit
    while {$running < $limit && [llength $queue] > 0} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set folder [lindex $job 0]
        set command [list sh -c {cd "$1" && exec ngspice -b deck.sp > run.log 2>&1} sh $folder]
        dict set ngspice::started $folder [clock milliseconds]
        set channel [open |$command r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list ngspice::finished $channel $folder]
        incr running
    }
}

proc ngspice::finished {channel folder} {
    variable running
    variable results
    variable failures
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    dict set ngspice::elapsed $folder [expr {([clock milliseconds] - [dict get $ngspice::started $folder]) / 1000.0}]
    set status [catch {close $channel} message]
    set log ""
    catch {
        set file [open [file join $folder run.log]]
        set log [read $file]
        close $file
    }
    if {$status} {
        lappend failures "$folder exited with an error"
    } elseif {[regexp -line {^(Error|ERROR)\M.*$} $log line]} {
        lappend failures "$folder: $line"
    } else {
        dict set results $folder $log
    }
    incr running -1
    start_more
    incr ngspice::done
}

# RESULT lines of a log: dict key -> list of numbers; expected is a dict
# key -> count, and each key must appear once with that many finite numbers
proc ngspice::results {log expected where} {
    set found [dict create]
    foreach line [split $log \n] {
        if {![string match "RESULT *" $line]} continue
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        set key [lindex $words 0]
        set values [lrange $words 1 end]
        if {![dict exists $expected $key]} {
            error "$where: result $key was not asked for: $line"
        }
        set count [dict get $expected $key]
        if {[llength $values] != $count} {
            error "$where: result $key has [llength $values] values, not $count: $line"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$where: result $key holds '$value', not a number"
            }
            if {[string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
                error "$where: result $key holds '$value', not a finite number"
            }
        }
        if {[dict exists $found $key]} {
            error "$where: result $key appears twice"
        }
        dict set found $key $values
    }
    foreach key [dict keys $expected] {
        if {![dict exists $found $key]} {
            error "$where: no result $key (a measure failed or the run stopped)"
        }
    }
    return $found
}

# wall time of one finished run in seconds
proc ngspice::seconds {folder} {
    variable elapsed
    if {![dict exists $elapsed $folder]} {
        error "no run in $folder"
    }
    return [dict get $elapsed $folder]
}
