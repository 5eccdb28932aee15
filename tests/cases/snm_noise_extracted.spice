* ---------------------------------------------------------------------------
* snm_noise_extracted.spice   hand-written extracted bitcell for gate splits
* ---------------------------------------------------------------------------
* Q reaches the gates of X1 and X4 on separate pieces Q__a and Q__b, and
* reaches X2 and X5 only on drain or source. QB__a carries the other gates.
.subckt bitcell BL BLX WL Q QB VDD VSS
X0 VDD QB__a Q__c VDD sg13_lv_pmos ad=72f pd=0.78u w=0.3u l=0.13u
X1 QB__b Q__a VSS VSS sg13_lv_nmos ad=76f pd=0.78u w=0.4u l=0.13u
X2 Q__c WL BL VSS sg13_lv_nmos ad=76f pd=0.78u w=0.4u l=0.2u
X3 BLX WL QB__b VSS sg13_lv_nmos ad=76f pd=0.78u w=0.4u l=0.2u
X4 QB__b Q__b VDD VDD sg13_lv_pmos ad=72f pd=0.78u w=0.3u l=0.13u
X5 VSS QB__a Q__c VSS sg13_lv_nmos ad=96f pd=0.88u
+ w=0.4u l=0.13u
R0 Q Q__a 15.4474
R1 Q Q__b 17.5299
R2 Q Q__c 17.2342
R3 QB QB__a 15.4474
R4 QB QB__b 17.1999
C0 Q__a QB__b 1.18e-16
C1 Q__c WL 1.577e-17
.ends bitcell
