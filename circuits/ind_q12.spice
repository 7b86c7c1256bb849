* Inductor model, Q of 12

* Rs = w1*w2*L/(12*(w1+w2)) and Rp = 12*(w1+w2)*L with w1, w2 at 2.45 and
* 5.25 GHz give Q = 12 in both bands and 12.9 between them. Both resistors
* are noisy, so the inductor losses appear in .noise.
.subckt ind_q12 p n l=1n
lcoil p mid {l}
rseries mid n {l*8.7465e8}
rshunt p n {l*5.8057e11}
.ends ind_q12
