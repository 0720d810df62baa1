# ==============================================================================
# testlib.tcl  shared checks of the tool tests
# ==============================================================================
set passed 0
set failed 0
set misses {}

# run a tool with arguments, return its exit status and output
proc run_tool {script args} {
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

# value printed as "name = value", or an empty string
proc figure {output name} {
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} { return $value }
    }
    return ""
}

proc check {name condition} {
    global passed failed misses
    # a condition that cannot be evaluated (an empty figure) is a miss
    if {![catch {uplevel 1 [list expr $condition]} ok] && $ok} {
        incr passed
    } else {
        incr failed
        lappend misses $name
        puts "miss: $name"
    }
}

proc report {tool} {
    global passed failed misses
    puts "$tool: $passed passed, $failed failed"
    if {[llength $misses]} { puts "$tool misses: [join $misses {; }]" }
    exit [expr {$failed > 0}]
}
