package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

set out [file join $::scratch validate]

test validate-length-1 {L just under the least length is refused} {
    try_build $out pair -pattern cc -w 1 -l 0.145 -fingers 2
} {refused: lepus: -l 0.145 um is below the least length 0.15 um of nfet_01v8_lvt}

test validate-length-2 {L at the least length is accepted} {
    try_build $out pair -pattern cc -w 1 -l 0.15 -fingers 2
} {built pair_nfet01v8lvt_cc_w1_l0p15_f2}

test validate-width-1 {W just under the least finger width is refused} {
    try_build $out pair -pattern cc -w 0.415 -l 0.15 -fingers 2
} {refused: lepus: -w 0.415 um is below the least finger width 0.42 um of nfet_01v8_lvt}

test validate-width-2 {W at the least finger width is accepted} {
    try_build $out pair -pattern id -w 0.42 -l 0.15 -fingers 2
} {built pair_nfet01v8lvt_id_w0p42_l0p15_f2}

test validate-grid-1 {a length off the 5 nm grid is refused} {
    try_build $out pair -pattern cc -w 1 -l 0.152 -fingers 2
} {refused: lepus: -l 0.152 um is off the 5 nm grid}

test validate-grid-2 {a width off the 5 nm grid is refused} {
    try_build $out pair -pattern cc -w 1.0001 -l 0.15 -fingers 2
} {refused: lepus: -w 1.0001 um is off the 5 nm grid}

test validate-kit-1 {a kit other than sky130A is refused} {
    try_build $out pair -kit nokit -pattern cc -w 1 -l 0.15 -fingers 2
} {refused: lepus: -kit nokit is not supported; the library draws for sky130A only}

test validate-centroid-1 {three fingers a device in a common-centroid row are refused} {
    try_build $out pair -pattern cc -w 1 -l 0.15 -fingers 3
} {refused: lepus: -fingers 3 per device has no exact centroid in a common-centroid row; use an even count}

test validate-centroid-2 {three fingers a device interdigitated are accepted} {
    try_build $out pair -pattern id -w 1 -l 0.15 -fingers 3
} {built pair_nfet01v8lvt_id_w1_l0p15_f3}

test validate-device-1 {an unknown device is refused} {
    try_build $out pair -device nfet_nokit -pattern cc -w 1 -l 0.15 -fingers 2
} {refused: lepus: -device nfet_nokit is unknown; known: nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt nfet_05v0_nvt}

test validate-device-2 {a known device without a generator is refused} {
    try_build $out pair -device nfet_03v3_nvt -pattern cc -w 4 -l 0.5 -fingers 2
} {refused: lepus: -device nfet_03v3_nvt has no generator yet}

test validate-pattern-1 {an unknown pattern is refused} {
    try_build $out pair -pattern abab -w 1 -l 0.15 -fingers 2
} {refused: lepus: -pattern abab is unknown; use id or cc}

test validate-missing-1 {an empty width is refused} {
    try_build $out pair -pattern cc -w {} -l 0.15 -fingers 2
} {refused: lepus: -w is required}

test validate-missing-2 {a missing pattern is refused} {
    try_build $out pair -w 1 -l 0.15 -fingers 2
} {refused: lepus: -pattern is required}

test validate-garbled-1 {a word where a length belongs is refused} {
    try_build $out pair -pattern cc -w wide -l 0.15 -fingers 2
} {refused: lepus: -w "wide" is not a number}

test validate-garbled-6 {a width that is not a finite number is refused} {
    try_build $out pair -pattern cc -w nan -l 0.15 -fingers 2
} {refused: lepus: -w "nan" is not a number}

test validate-garbled-2 {a fraction where a count belongs is refused} {
    try_build $out pair -pattern cc -w 1 -l 0.15 -fingers 2.5
} {refused: lepus: -fingers "2.5" is not a whole number}

test validate-garbled-3 {an unknown option is refused} {
    try_build $out pair -pattern cc -w 1 -l 0.15 -fingers 2 -width 3
} {refused: lepus: unknown option -width}

test validate-garbled-4 {an option without a value is refused} -body {
    try_build $out pair -pattern cc -w 1 -l 0.15 -fingers
} -match glob -result {refused: lepus: options come in pairs, got "*-fingers"}

test validate-garbled-5 {a cell name with a path in it is refused} {
    try_build $out pair -pattern cc -w 1 -l 0.15 -fingers 2 -name ../escape
} {refused: lepus: -name "../escape" is not a plain cell name}

test validate-bin-1 {a length past the longest model bin is refused} {
    try_build $out pair -pattern cc -w 1 -l 20.3 -fingers 2
} {refused: lepus: -w 1 um with -l 20.3 um falls in no model bin of nfet_01v8_lvt}

test validate-bin-2 {the longest binned length is accepted by the bin check} {
    lepus::validate_size nfet_01v8_lvt 1000 20200
} {}

test validate-bin-3 {nfet_03v3_nvt at W 4 um has a bin at L 0.5 um} {
    lepus::validate_size nfet_03v3_nvt 4000 500
} {}

test validate-bin-4 {nfet_03v3_nvt at W 4 um has no bin at L 1 um} -body {
    lepus::validate_size nfet_03v3_nvt 4000 1000
} -returnCodes error -result {lepus: -w 4 um with -l 1 um falls in no model bin of nfet_03v3_nvt}

test validate-ring-1 {a pair without a ring is refused until it has its own tap} {
    try_build $out pair -pattern cc -w 1 -l 0.15 -fingers 2 -ring 0
} {refused: lepus: -ring 0 is not drawn yet; a pair takes its body tap from the ring}

cleanupTests
