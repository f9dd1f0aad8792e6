package require tcltest
namespace import -force tcltest::*

test groups-1 {common-centroid order of four groups} {
    lepus::group_sequence {A B C D} 2 cc
} {A B C D D C B A}

test groups-2 {interleaved order of two groups} {
    lepus::group_sequence {A B} 3 id
} {A B A B A B}

test groups-3 {an odd count in order cc is refused} -body {
    lepus::group_sequence {A B} 3 cc
} -returnCodes error -result {lepus: -units 3 per group has no exact centroid in order cc; use an even count}

test groups-4 {a group with no units is refused} -body {
    lepus::group_sequence {A B} 0 cc
} -returnCodes error -result {lepus: -units 0 is below 1}

test groups-5 {an unknown order is refused} -body {
    lepus::group_sequence {A B} 2 abba
} -returnCodes error -result {lepus: -order abba is unknown; use id or cc}

test groups-6 {no groups are refused} -body {
    lepus::group_sequence {} 2 cc
} -returnCodes error -result {lepus: -groups is empty}

test groups-7 {a group named twice is refused} -body {
    lepus::group_sequence {A B A} 2 cc
} -returnCodes error -result {lepus: -groups "A B A" names a group twice}

test groups-8 {a group name that is no plain name is refused} -body {
    lepus::group_sequence {A B-1} 2 cc
} -returnCodes error -result {lepus: -groups holds "B-1", which is not a plain name}

cleanupTests
