* Behavioural mirrors with known errors for the mirror bench
* Output current is 100 uA times the gain, times a slope around 1.65 V,
* less a droop below 1.0 V and above 2.5 V.
.param slope=0 low=0 high=0

.subckt mirror_n_abba iin iout vcas body
Rin iin body 7k
Bout iout body I=100u*1.021*(1+slope*(v(iout,body)-1.65))
.ends

.subckt mirror_n_1to4 iin iout vcas body
Rin iin body 28k
Bout iout body I=100u*0.979*(1-low*max(0,1.0-v(iout,body)))
.ends

.subckt mirror_n_centroid iin iout vcas body
Rin iin body 7k
Bout iout body I=100u*1.019*(1-high*max(0,v(iout,body)-2.5))
.ends

.subckt mirror_p_abba iin iout vcas body
Rin body iin 7k
Bout body iout I=100u*0.981
.ends

.subckt mirror_n_sink iin iout iout2 vcas body
Rin iin body 70k
Bout iout body I=100u*1.021*(1+slope*(v(iout,body)-1.65))
Bout2 iout2 body I=25u*0.979*(1+slope*(v(iout2,body)-1.65))
.ends

.subckt mirror_p_three iin iout iout2 iout3 vcas body
Rin body iin 7k
Bout body iout I=100u*1.019
Bout2 body iout2 I=100u*0.981
Bout3 body iout3 I=100u
.ends
