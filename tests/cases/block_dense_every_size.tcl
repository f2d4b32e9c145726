# block_dense.tcl under the test macro's rule that every FILL size is placed
set fill_every_size 1
source [file join [file dirname [info script]] block_dense.tcl]
