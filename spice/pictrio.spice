* ---------------------------------------------------------------------------
* pictrio.spice   Pictrio mixer top level
* ---------------------------------------------------------------------------

.subckt pictrio VDD VSS EN RFP RFN LOP LON IFP IFN

* LO path
xlo   VDD VSS EN LOP LON LOA LOB                       lo_buffer
xcore VDD VSS RFP RFN LOA LOB VBN VBP C1 C2 C3 C4 SECM mixer_core

* IF path
xgm   VDD VSS C1 C2 C3 C4 VGN VGP SETTLE OUTP OUTN     transconductor
xif   VDD VSS OUTP OUTN VBF VBG SETTLE IFP IFN         if_buffer

* bias and enable
xbias VDD VSS EN SECM VBN VBP VGN VGP VBF VBG SETTLE   bias

* wire load estimates between blocks
cwla  LOA  VSS 30f
cwlb  LOB  VSS 30f
cwc1  C1   VSS 15f
cwc2  C2   VSS 15f
cwc3  C3   VSS 15f
cwc4  C4   VSS 15f

.ends pictrio
