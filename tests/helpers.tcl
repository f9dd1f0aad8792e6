proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A library procedure replaced by body for one script, then restored. The
# tests use it to plant a deliberate test bug in a generator for one build.
proc with_procedure {name arguments body script} {
    rename lepus::$name lepus::saved_$name
    proc lepus::$name $arguments $body
    set status [catch {uplevel 1 $script} result]
    rename lepus::$name {}
    rename lepus::saved_$name lepus::$name
    return -code $status $result
}
