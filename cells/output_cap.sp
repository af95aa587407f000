* output capacitor, 200 pF cmim
* 25 tiles of 72.97 um x 72.97 um: 1.5 fF/um2 x 5325 um2 + 0.04 fF/um x 292 um = 8.0 pF each,
* the kit's 8 pF largest cmim; MIM area 25 x 5325 um2 = 0.133 mm2 before tile spacing
.subckt output_cap VOUT VSS
xc1 VOUT VSS cap_cmim w=72.97u l=72.97u
xc2 VOUT VSS cap_cmim w=72.97u l=72.97u
xc3 VOUT VSS cap_cmim w=72.97u l=72.97u
xc4 VOUT VSS cap_cmim w=72.97u l=72.97u
xc5 VOUT VSS cap_cmim w=72.97u l=72.97u
xc6 VOUT VSS cap_cmim w=72.97u l=72.97u
xc7 VOUT VSS cap_cmim w=72.97u l=72.97u
xc8 VOUT VSS cap_cmim w=72.97u l=72.97u
xc9 VOUT VSS cap_cmim w=72.97u l=72.97u
xc10 VOUT VSS cap_cmim w=72.97u l=72.97u
xc11 VOUT VSS cap_cmim w=72.97u l=72.97u
xc12 VOUT VSS cap_cmim w=72.97u l=72.97u
xc13 VOUT VSS cap_cmim w=72.97u l=72.97u
xc14 VOUT VSS cap_cmim w=72.97u l=72.97u
xc15 VOUT VSS cap_cmim w=72.97u l=72.97u
xc16 VOUT VSS cap_cmim w=72.97u l=72.97u
xc17 VOUT VSS cap_cmim w=72.97u l=72.97u
xc18 VOUT VSS cap_cmim w=72.97u l=72.97u
xc19 VOUT VSS cap_cmim w=72.97u l=72.97u
xc20 VOUT VSS cap_cmim w=72.97u l=72.97u
xc21 VOUT VSS cap_cmim w=72.97u l=72.97u
xc22 VOUT VSS cap_cmim w=72.97u l=72.97u
xc23 VOUT VSS cap_cmim w=72.97u l=72.97u
xc24 VOUT VSS cap_cmim w=72.97u l=72.97u
xc25 VOUT VSS cap_cmim w=72.97u l=72.97u
.ends output_cap
