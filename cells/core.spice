.subckt core VDD VSS IB_TI IB_CMP PD KICK KICK_B CLR CLR_B IN VPK VBT FB THR DOUT

Xtiamp VDD VSS IB_TI PD KICK KICK_B IN VPK VBT FB THR tiamp
Xcomparator VDD VSS IB_CMP PD CLR CLR_B IN THR DOUT comparator

.ends
