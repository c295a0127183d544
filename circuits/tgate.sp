* CMOS transmission gate
.subckt tgate a b on onb vdd vss wn=1u wp=2u l=0.3u ng=1
* l=0.3u: reverse short-channel effect lowers vth, so mid-rail conducts at ss_cold
* wp=2wn: pmos carries the upper half of the range at half the mobility
* ng splits wide devices into fingers of 5 um or less, above which the model's width scaling fails
Xmn a on b vss sg13_lv_nmos w={wn} l={l} ng={ng} as={(ng+1)/2*wn/ng*0.24u} ad={(ng+1)/2*wn/ng*0.24u} ps={(ng+1)*(wn/ng+0.24u)} pd={(ng+1)*(wn/ng+0.24u)}
Xmp a onb b vdd sg13_lv_pmos w={wp} l={l} ng={ng} as={(ng+1)/2*wp/ng*0.24u} ad={(ng+1)/2*wp/ng*0.24u} ps={(ng+1)*(wp/ng+0.24u)} pd={(ng+1)*(wp/ng+0.24u)}
.ends tgate
