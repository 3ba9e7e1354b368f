* -----------------------------------------------------------------------------
* pad_esd.sp   die pad and ESD load to package reference
* -----------------------------------------------------------------------------

.subckt pad_esd pad
Cpad pad 0 {120f*cscale}
.ends pad_esd
