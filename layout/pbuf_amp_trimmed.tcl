# pbuf_amp_trimmed layout: pbuf_amp's script with pbuf_trim placed

set macro pbuf_amp_trimmed
source [file join [file dirname [info script]] pbuf_amp.tcl]
