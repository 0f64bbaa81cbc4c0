if {[catch {
    load broken -silent
    box 0 0 1um 1um
    paint metal1
    no_such_command 1 2 3
    gds write broken
} message]} {
    puts stderr "magic: $message"
    exit 1
}
quit -noprompt
