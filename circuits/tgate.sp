* CMOS transmission gate
.subckt tgate a b on onb vdd vss wn=1u wp=2u l=0.3u
* l=0.3u: reverse short-channel effect lowers vth, so mid-rail conducts at ss_cold
* wp=2wn: pmos carries the upper half of the range at half the mobility
Xmn a on b vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.24u} ad={wn*0.24u} ps={2*wn+0.48u} pd={2*wn+0.48u}
Xmp a onb b vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.24u} ad={wp*0.24u} ps={2*wp+0.48u} pd={2*wp+0.48u}
.ends tgate
