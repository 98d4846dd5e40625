* Pass array with sense mirror

.subckt pass_array VIN G OUT SENSE

* pass fingers
XMP1 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50 ; 50 fingers of 11 um, twenty rows give W/L 22000
XMP2 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP3 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP4 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP5 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP6 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP7 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP8 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP9 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP10 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP11 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP12 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP13 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP14 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP15 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP16 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP17 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP18 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP19 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50
XMP20 OUT G VIN VIN sg13_hv_pmos w=550u l=0.5u ng=50

* sense finger
XMS1 SENSE G VIN VIN sg13_hv_pmos w=11u l=0.5u ng=1 ; one finger of the same 11 um, N = 1000

.ends pass_array
