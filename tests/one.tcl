# One test file in its own interpreter

package require tcltest 2.5
set file [file normalize [lindex $argv 0]]
cd [file dirname [file dirname $file]]
file mkdir build/tests/[file rootname [file tail $file]]
tcltest::configure -verbose {pass error} -tmpdir build/tests/[file rootname [file tail $file]]
source -encoding utf-8 $file
tcltest::cleanupTests
