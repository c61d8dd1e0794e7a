package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools bench.tcl]

proc deck_of {pattern_text {option ""}} {
    set pattern [makeFile $pattern_text case.pattern]
    set deck [file join [temporaryDirectory] case.sp]
    write_deck $pattern $deck $option
    set channel [open $deck]
    set text [read $channel]
    close $channel
    file delete $deck
    return $text
}

set two_cycles "title {t}\nthreshold 0.4\nwindow 5\nreset 1\ncycle {-3 0 0 0 0 0 0 2} {0.3 0 0 0 0 0 0 -0.2}\n"

test weight-bits {-3 sets w0, w1 and sgn, +2 sets w1 alone, 45 ns before clk rises} -body {
    set text [deck_of $two_cycles]
    list [regexp -line {^vw0_0 w0_0_drive 0 pwl\(0n 0 155n 0 156n \{vdd\} 255n \{vdd\} 256n 0\)$} $text] \
         [regexp -line {^vsgn0 sgn0_drive 0 pwl\(0n 0 155n 0 156n \{vdd\} 255n \{vdd\} 256n 0\)$} $text] \
         [regexp -line {^vw0_7 w0_7_drive 0 pwl\(0n 0\)$} $text] \
         [regexp -line {^vw1_7 w1_7_drive 0 pwl\(0n 0 155n 0 156n \{vdd\} 255n \{vdd\} 256n 0\)$} $text] \
         [regexp -line {^vsgn7 sgn7_drive 0 pwl\(0n 0\)$} $text]
} -result {1 1 1 1 1}

test input-split {a differential input is split evenly about vcm, with its sign} -body {
    set text [deck_of $two_cycles]
    list [regexp -line {^vinp7 inp_drive7 0 pwl\(0n \{vcm\} 155n \{vcm\} 156n \{vcm-0.1\}} $text] \
         [regexp -line {^vinn7 inn_drive7 0 pwl\(0n \{vcm\} 155n \{vcm\} 156n \{vcm\+0.1\}} $text]
} -result {1 1}

test window-and-reset {window 5 sets bits 0 and 2, rst_n rises before the first counted cycle} -body {
    set text [deck_of $two_cycles]
    list [regexp -line {^vwindow0 window0 0 pwl\(0n \{vdd\}\)$} $text] \
         [regexp -line {^vwindow1 window1 0 pwl\(0n 0\)$} $text] \
         [regexp -line {^vwindow2 window2 0 pwl\(0n \{vdd\}\)$} $text] \
         [regexp -line {^vrst rst_drive 0 pwl\(0n 0 155n 0 156n \{vdd\}\)$} $text]
} -result {1 1 1 1}

test threshold-split {the threshold is split about vcm} -body {
    set text [deck_of $two_cycles]
    list [regexp -line {^vthp thp_drive 0 pwl\(0n \{vcm\+0.2\}\)$} $text] [regexp -line {^vthn thn_drive 0 pwl\(0n \{vcm-0.2\}\)$} $text]
} -result {1 1}

test threshold-after {a new threshold reaches the pins ahead of the strobe that judges its cycle} -body {
    set text [deck_of "title {t}\nthreshold 0.4\nwindow 1\nreset 1\ncycle {3 0 0 0 0 0 0 0} {0.3 0 0 0 0 0 0 0}\nthreshold 0.1\ncycle {3 0 0 0 0 0 0 0} {0.1 0 0 0 0 0 0 0}\n"]
    regexp -line {^vthp thp_drive 0 pwl\(0n \{vcm\+0.2\} 355n \{vcm\+0.2\} 356n \{vcm\+0.05\}\)$} $text
} -result 1

test common-mode {a cm line moves both inputs of a pair} -body {
    set text [deck_of "title {t}\nthreshold 0.4\nwindow 1\nreset 1\ncm -0.05\ncycle {3 0 0 0 0 0 0 0} {0.3 0 0 0 0 0 0 0}\n"]
    list [regexp -line {^vinp0 inp_drive0 0 pwl\(0n \{vcm\} 155n \{vcm\} 156n \{vcm\+0.1\} 255n \{vcm\+0.1\} 256n \{vcm\}\)$} $text] \
         [regexp -line {^vinn0 inn_drive0 0 pwl\(0n \{vcm\} 155n \{vcm\} 156n \{vcm-0.2\} 255n \{vcm-0.2\} 256n \{vcm\}\)$} $text]
} -result {1 1}

test stretch {a stretched cycle keeps its high half and lengthens its low one} -body {
    set text [deck_of "title {t}\nthreshold 0.4\nwindow 1\nreset 1\nstretch 400\ncycle {3 0 0 0 0 0 0 0} {0.3 0 0 0 0 0 0 0}\n"]
    regexp -line {^vclk clk_drive 0 pwl\(0n 0 99.9n 0 100.1n \{vdd\} 149.9n \{vdd\} 150.1n 0 199.9n 0 200.1n \{vdd\} 249.9n \{vdd\} 250.1n 0 699.9n 0 700.1n \{vdd\} 749.9n \{vdd\} 750.1n 0\)$} $text
} -result 1

test stretch-change {after a stretched cycle the next inputs change 5 ns after clk falls, not at the end of its low half} -body {
    set text [deck_of "title {t}\nthreshold 0.4\nwindow 1\nreset 1\nstretch 400\ncycle {3 0 0 0 0 0 0 0} {0.3 0 0 0 0 0 0 0}\n"]
    regexp -line {^vinp0 inp_drive0 0 pwl\(0n \{vcm\} 155n \{vcm\} 156n \{vcm\+0.15\} 255n \{vcm\+0.15\} 256n \{vcm\}\)$} $text
} -result 1

test supply-figure {only the supply deck prints idd_ma} -body {
    list [string match "*idd_ma*" [deck_of $two_cycles]] [string match "*idd_ma*" [deck_of $two_cycles supply]]
} -result {0 1}

test lead-zero {after a lead line of 0 the weights change as clk rises, and the idle cycle after keeps 45 ns} -body {
    set text [deck_of "title {t}\nthreshold 0.4\nwindow 5\nreset 1\nlead 0\ncycle {3 0 0 0 0 0 0 0} {0.3 0 0 0 0 0 0 0}\n"]
    regexp -line {^vw0_0 w0_0_drive 0 pwl\(0n 0 200n 0 201n \{vdd\} 255n \{vdd\} 256n 0\)$} $text
} -result 1

test lead-range {a lead beyond the integrating half is refused} -body {
    catch {deck_of "title {t}\nthreshold 0.4\nwindow 5\nlead 50\ncycle {3 0 0 0 0 0 0 0} {0.3 0 0 0 0 0 0 0}\n"} message
    string match "*lead is 0 to 45 ns*" $message
} -result 1

test repeat {a repeat line gives its count of equal cycles} -body {
    set text [deck_of "title {t}\nthreshold 0.4\nwindow 0\nreset 1\nrepeat 3 {3 0 0 0 0 0 0 0} {0.3 0 0 0 0 0 0 0}\n"]
    regexp -line {^vinp0 inp_drive0 0 pwl\(0n \{vcm\} 155n \{vcm\} 156n \{vcm\+0.15\} 455n \{vcm\+0.15\} 456n \{vcm\}\)$} $text
} -result 1

test repeat-count {a repeat line with no count fails} -body {
    catch {deck_of "title {t}\nthreshold 0.4\nwindow 0\nrepeat {3 0 0 0 0 0 0 0} {0.3 0 0 0 0 0 0 0}\n"} message
    string match "*repeat needs a count*" $message
} -result 1

test stop-in-idle {a deck ends 50 ns into its idle cycle, after the strobe and fire reads of that cycle} -body {
    set plain [deck_of $two_cycles]
    set stretched [deck_of "title {t}\nthreshold 0.4\nwindow 1\nreset 1\nstretch 400\ncycle {3 0 0 0 0 0 0 0} {0.3 0 0 0 0 0 0 0}\n"]
    list [regexp -line {^\.tran 0\.2n 350n 0 0\.5n$} $plain] [regexp -line {^\.tran 0\.2n 750n 0 0\.5n$} $stretched]
} -result {1 1}

test start {a start line moves the first clk rise and every edge after it} -body {
    set text [deck_of "title {t}\nthreshold 0.4\nwindow 5\nstart 20\nreset 1\ncycle {3 0 0 0 0 0 0 0} {0.3 0 0 0 0 0 0 0}\n"]
    list [regexp -line {^vclk clk_drive 0 pwl\(0n 0 19.9n 0 20.1n \{vdd\} 69.9n \{vdd\} 70.1n 0 119.9n 0 120.1n \{vdd\}} $text] \
         [regexp -line {^vw0_0 w0_0_drive 0 pwl\(0n 0 75n 0 76n \{vdd\} 175n \{vdd\} 176n 0\)$} $text] \
         [regexp -line {^\.tran 0\.2n 270n 0 0\.5n$} $text]
} -result {1 1 1}

test start-after-cycle {start after the first cycle is refused} -body {
    catch {deck_of "title {t}\nthreshold 0.4\nwindow 5\nreset 1\nstart 20\ncycle {3 0 0 0 0 0 0 0} {0.3 0 0 0 0 0 0 0}\n"} message
    string match "*start comes before the first cycle*" $message
} -result 1

test start-range {a start outside 10 to 1000 ns, or not a number, is refused} -body {
    set messages {}
    foreach value {5 2000 soon} {
        catch {deck_of "title {t}\nthreshold 0.4\nwindow 5\nstart $value\nreset 1\ncycle {3 0 0 0 0 0 0 0} {0.3 0 0 0 0 0 0 0}\n"} message
        lappend messages [expr {[string match "*start is 10 to 1000 ns*" $message] || [string match "*start needs one number*" $message]}]
    }
    set messages
} -result {1 1 1}

test waveforms {every deck writes the waveforms that the post-processors read} -body {
    regexp -line {^wrdata wave.txt vout v\(xcolumn.strobe\) v\(fire\) v\(xcolumn.phi2\) v\(vdd\)$} [deck_of $two_cycles]
} -result 1

cleanupTests
