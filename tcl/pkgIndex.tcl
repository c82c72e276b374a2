# Fujis package index

package ifneeded fujis 0.1 [list source [file join $dir fujis.tcl]]
