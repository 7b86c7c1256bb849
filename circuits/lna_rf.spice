* LNA signal path with bias and inductors

.subckt lna_rf RFIN RFOUT out ibias_det irep VDD VSS
xcore RFIN lg_in tank_in gate src out ld_in l2_in ibias_core VDD VSS lna_core
xbuffer out RFOUT ibias_buf VDD VSS sf_buffer
xbias VDD VSS ibias_core ibias_buf ibias_det irep bias_gen

* inductors, Q of 12, not drawn
xlg lg_in tank_in ind_q12 l=4.8n
xl1 tank_in gate ind_q12 l=2.4n
xls src VSS ind_q12 l=0.55n
xld out ld_in ind_q12 l=3.7n
xl2 l2_in VDD ind_q12 l=9n

* estimated wiring, 10 fF a net between blocks
xwbuf out VSS cparasitic c=10f
xwcore ibias_core VSS cparasitic c=10f
xwbb ibias_buf VSS cparasitic c=10f
.ends lna_rf
