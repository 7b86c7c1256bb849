* LNA inductors, Q of 12, not drawn

.subckt lna_inductors lg_in tank_in gate src out ld_in l2_in VDD VSS
xlg lg_in tank_in ind_q12 l=4.8n
xl1 tank_in gate ind_q12 l=2.4n
xls src VSS ind_q12 l=0.55n
xld out ld_in ind_q12 l=3.7n
xl2 l2_in VDD ind_q12 l=9n
.ends lna_inductors
