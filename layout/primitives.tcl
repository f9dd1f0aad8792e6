source lib/lepus/lepus.tcl

set primitives {
    {pair -pattern id -w 1 -l 0.15 -fingers 2}
    {pair -pattern id -w 2 -l 0.15 -fingers 4}
    {pair -pattern id -w 4 -l 0.15 -fingers 8}
    {pair -pattern cc -w 1 -l 0.15 -fingers 2}
    {pair -pattern cc -w 2 -l 0.15 -fingers 4}
    {pair -pattern cc -w 4 -l 0.15 -fingers 8}
    {quad -w 0.5 -l 0.15 -fingers 2}
    {quad -w 0.95 -l 0.15 -fingers 4}
    {quad -w 0.95 -l 0.15 -fingers 4 -shield 1 -tied 1}
    {quad -w 2 -l 0.15 -fingers 8}
    {device -w 1 -l 0.15 -fingers 2}
    {device -w 0.95 -l 0.15 -fingers 4 -diode 1}
    {device -w 4 -l 0.15 -fingers 8}
    {mirror -pattern id -w 1 -l 0.15 -fingers 2 -ratio 1}
    {mirror -pattern id -w 2 -l 0.5 -fingers 2 -ratio 4}
    {mirror -pattern id -w 4 -l 1 -fingers 4 -ratio 2}
    {mirror -pattern cc -w 1 -l 0.15 -fingers 2 -ratio 1}
    {mirror -pattern cc -w 2 -l 0.5 -fingers 2 -ratio 4}
    {mirror -pattern cc -w 4 -l 1 -fingers 4 -ratio 2}
    {pair -device pfet_01v8_lvt -pattern id -w 1 -l 0.35 -fingers 2}
    {pair -device pfet_01v8_lvt -pattern id -w 2 -l 0.5 -fingers 4}
    {pair -device pfet_01v8_lvt -pattern id -w 4 -l 1 -fingers 8}
    {pair -device pfet_01v8_lvt -pattern cc -w 1 -l 0.35 -fingers 2}
    {pair -device pfet_01v8_lvt -pattern cc -w 2 -l 0.5 -fingers 4}
    {pair -device pfet_01v8_lvt -pattern cc -w 4 -l 1 -fingers 8}
    {mirror -device pfet_01v8_lvt -pattern id -w 1 -l 0.35 -fingers 2 -ratio 1}
    {mirror -device pfet_01v8_lvt -pattern id -w 2 -l 1 -fingers 2 -ratio 4}
    {mirror -device pfet_01v8_lvt -pattern id -w 5 -l 4 -fingers 4 -ratio 7.5}
    {mirror -device pfet_01v8_lvt -pattern cc -w 1 -l 0.35 -fingers 2 -ratio 1}
    {mirror -device pfet_01v8_lvt -pattern cc -w 2 -l 1 -fingers 2 -ratio 4}
    {mirror -device pfet_01v8_lvt -pattern cc -w 5 -l 4 -fingers 4 -ratio 7.5}
    {resarray -groups {A B} -units 2 -order cc -connect parallel -w 1.41 -l 4.6}
    {resarray -groups {A B C D} -units 2 -order cc -connect series -w 1.41 -l 4.6}
    {resarray -groups {A B C D} -units 8 -order cc -connect parallel -w 1.41 -l 9.2}
    {caparray -groups {A B} -units 2 -order cc -w 4 -l 4}
    {caparray -groups {A B C D} -units 2 -order cc -w 2.7 -l 2.7}
    {caparray -groups {A B} -units 4 -order cc -w 20 -l 20 -dummies 0}
    {caparray -groups {A B C D} -units 2 -order cc -w 3.4 -l 3.4 -paired 1 -track {0.28 0.7}}
    {caparray -groups {A B} -units 6 -order cc -w 8 -l 8 -paired 1 -track 2 -straps 1}
}

set status 0
foreach call $primitives {
    if {[catch {lepus::[lindex $call 0] {*}[lrange $call 1 end]} cell]} {
        puts stderr "lepus: $call failed: $cell"
        set status 1
        break
    }
    puts "built $cell"
}
if {$status} {
    exit 1
}
quit -noprompt
