.subckt core VDD VSS IB_TI IB_CMP PD KICK KICK_B CLR CLR_B IN VPK VBT FB THR DOUT

Xtiamp VDD VSS IB_TI PD KICK KICK_B IN VPK VBT FB THR tiamp
Xcomparator VDD VSS IB_CMP PD CLR CLR_B IN THR DOUT comparator

* wire loads
cw_thr THR VSS 30f $ wire load, est.
cw_fb FB VSS 10f $ wire load, est.
cw_in IN VSS 15f $ wire load, est.
cw_vpk VPK VSS 10f $ wire load, est.
cw_vbt VBT VSS 10f $ wire load, est.
cw_dout DOUT VSS 5f $ wire load, est.

.ends
