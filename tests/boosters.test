package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bazis]
package require bazis
set cases [file join $root tests cases boosters]
set corners {tt ss_hot ss_cold ff_cold ff_hot}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "passed where it should fail"
    }
    if {![string match $pattern $message]} {
        return "failed with another message: $message"
    }
    return failed
}

# LISTING
test boosters-listing-1 {each part at each level, with names cut after the instance} -body {
    set listing [bazis::headroom::parse [bazis::read_text [file join $cases listing.txt] x] {vds id vbs}]
    set points [bazis::boosters::from_listing $listing]
    list [dict get $points middle booster_n input] [dict get $points high booster_p fold] [dict get $points low booster_n upper]
} -result {{vds 0.1 vsb 0.05 current 1.0} {vds 0.82 vsb 0.4 current 8.0} {vds 0.51 vsb 0.25 current 5.0}}

test boosters-listing-2 {a listing without the high level fails} -body {
    set text [bazis::read_text [file join $cases listing.txt] x]
    set cut [string range $text 0 [string first "bazis case high" $text]-1]bazis\ done
    fails {bazis::boosters::from_listing [bazis::headroom::parse $cut {vds id vbs}]} "*has no case high*"
} -result failed

test boosters-listing-3 {a listing without a part fails} -body {
    set text [string map {m.xamp.xbpp.xcasc_b.m m.xamp.xbpp.xother.ms} [bazis::read_text [file join $cases listing.txt] x]]
    fails {bazis::boosters::from_listing [bazis::headroom::parse $text {vds id vbs}]} "*has no vds of m.xamp.xbpp.xcasc_b*"
} -result failed

# READING THE TABLE
test boosters-read-1 {the committed form reads every corner, level and part} -body {
    set points [bazis::boosters::read [file join $cases good.tsv] $corners]
    dict get $points ff_hot high booster_p upper
} -result {vds 0.2100 vsb 0.1800 current 1.9600}

foreach {name pattern} {
    missing "*has no booster_p upper at ff_hot with outn high*"
    garbled "*line 8 gives current 'abc', not a positive number*"
    twice "*gives tt middle booster_n input twice*"
    short "*line 2 is garbled: 6 fields*"
    unknown_part "*line 2 names no level and booster part: middle booster_n mirror*"
    negative_vsb "*line 2 gives vsb '-0.4100', not a positive number*"
    no_header "*line 1 is not the header*"
    absent "*no booster operating points at*"
} {
    test boosters-read-$name "a table with $name fails" -body {
        fails {bazis::boosters::read [file join $cases $name.tsv] $corners} $pattern
    } -result failed
}

# COMMITTED AGAINST A RUN
proc moved {level part field value} {
    set points [bazis::boosters::read [file join $::cases good.tsv] $::corners]
    dict set points tt $level booster_n $part $field $value
    return $points
}

test boosters-compare-1 {the largest VDS change and current change with their places} -body {
    set committed [bazis::boosters::read [file join $cases good.tsv] $corners]
    set fresh [moved low fold vds 0.2740]
    dict set fresh ss_cold high booster_p input current 2.55
    set result [bazis::boosters::compare $committed $fresh]
    list [format %.4f [dict get $result vds]] [dict get $result vds_at] [format %.3f [dict get $result current]] [dict get $result current_at]
} -result {-0.0060 {tt low booster_n fold} 0.020 {ss_cold high booster_p input}}

test boosters-compare-2 {a VSB change larger than any VDS change counts} -body {
    set committed [bazis::boosters::read [file join $cases good.tsv] $corners]
    set result [bazis::boosters::compare $committed [moved high input vsb 0.4170]]
    list [format %.4f [dict get $result vds]] [dict get $result vds_at]
} -result {0.0070 {tt high booster_n input}}

test boosters-compare-3 {the larger of two changes wins in either order} -body {
    set committed [bazis::boosters::read [file join $cases good.tsv] $corners]
    set one [moved middle cascode vds 0.7330]
    dict set one ff_hot middle booster_n cascode vds 0.7240
    set two [moved middle cascode vds 0.7240]
    dict set two ff_hot middle booster_n cascode vds 0.7330
    list [dict get [bazis::boosters::compare $committed $one] vds_at] [dict get [bazis::boosters::compare $committed $two] vds_at]
} -result {{ff_hot middle booster_n cascode} {tt middle booster_n cascode}}

# The check passes just inside 5 mV and 3 % and fails just past either, in
# either direction.
foreach {name field value expected} {
    vds_inside vds 0.7349 passed
    vds_past vds 0.7351 failed
    vds_past_below vds 0.7249 failed
    current_inside current 2.0180 passed
    current_past current 2.0190 failed
    current_past_below current 1.9010 failed
} {
    test boosters-judge-$name "a point moved to $field $value is $expected" -body {
        set committed [bazis::boosters::read [file join $cases good.tsv] $corners]
        set fresh [moved middle cascode $field $value]
        if {[catch {bazis::boosters::judge [bazis::boosters::compare $committed $fresh]} message]} {
            if {![string match "*past 5.0 mV or 3.0 %; run make boosters*" $message]} { return "failed with: $message" }
            return failed
        }
        return passed
    } -result $expected
}

# GAIN AT THE LEVELS
# The booster gains come from the committed points of each corner and level.
test boosters-gain-1 {the booster gain at every corner and level is a positive figure} -body {
    set gains {}
    foreach corner $corners {
        foreach level {middle low high} {
            foreach kind {booster_n booster_p} {
                lappend gains [expr {[bazis::amplifier::booster_gain $corner $kind $level] > 1}]
            }
        }
    }
    lsort -unique $gains
} -result 1

cleanupTests
