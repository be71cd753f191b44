* column buffer Thevenin sources, driven from stimp and stimn
.include source.sp

Xsourcep stimp vinp 0 ph_source
Xsourcen stimn vinn 0 ph_source
