# Fujis package index

package ifneeded fujis 0.1 [list source -encoding utf-8 [file join $dir fujis.tcl]]
