* readout stand-in for the mode-change bench
* Every source sits at 2.4 V and every readout gate at 0.5 V, except that the node named by dip_node
* (1 to 4 a source, 5 to 8 a gate) falls to dip_low from 300 to 305 us, with 0.5 us edges. VO steps by 0.1 V at each
* channel change (110, 190, 270 and 350 us) and settles with time constant tau_k on the new channel,
* so VO is within 1 mV after tau_k ln(100).
.param dip_node=0 dip_low=0 tau2=2u tau3=2u tau4=2u tau1=2u

.subckt readout VDD VSS VCCD VREF IREF SEL1 SEL0 PD TEST TRIM2 TRIM1 TRIM0 VO ATB_FORCE ATB_SENSE
+ F1 K1 G1 F2 K2 G2 F3 K3 G3 F4 K4 G4 EN
ren EN VSS 1meg
bsource1 F1 VSS v = abs(dip_node - 1) < 0.5 ? 2.4 - (2.4 - dip_low)*max(0, min(1, min((time - 300u)/0.5u, (305.5u - time)/0.5u))) : 2.4
bsource2 F2 VSS v = abs(dip_node - 2) < 0.5 ? 2.4 - (2.4 - dip_low)*max(0, min(1, min((time - 300u)/0.5u, (305.5u - time)/0.5u))) : 2.4
bsource3 F3 VSS v = abs(dip_node - 3) < 0.5 ? 2.4 - (2.4 - dip_low)*max(0, min(1, min((time - 300u)/0.5u, (305.5u - time)/0.5u))) : 2.4
bsource4 F4 VSS v = abs(dip_node - 4) < 0.5 ? 2.4 - (2.4 - dip_low)*max(0, min(1, min((time - 300u)/0.5u, (305.5u - time)/0.5u))) : 2.4
bgate1 G1 VSS v = abs(dip_node - 5) < 0.5 ? 0.5 - (0.5 - dip_low)*max(0, min(1, min((time - 300u)/0.5u, (305.5u - time)/0.5u))) : 0.5
bgate2 G2 VSS v = abs(dip_node - 6) < 0.5 ? 0.5 - (0.5 - dip_low)*max(0, min(1, min((time - 300u)/0.5u, (305.5u - time)/0.5u))) : 0.5
bgate3 G3 VSS v = abs(dip_node - 7) < 0.5 ? 0.5 - (0.5 - dip_low)*max(0, min(1, min((time - 300u)/0.5u, (305.5u - time)/0.5u))) : 0.5
bgate4 G4 VSS v = abs(dip_node - 8) < 0.5 ? 0.5 - (0.5 - dip_low)*max(0, min(1, min((time - 300u)/0.5u, (305.5u - time)/0.5u))) : 0.5
bvo VO VSS v = time < 110u ? 0.6 :
+ time < 190u ? 0.6 + 0.1*exp(-(time - 110u)/tau2) :
+ time < 270u ? 0.6 + 0.1*exp(-(time - 190u)/tau3) :
+ time < 350u ? 0.6 + 0.1*exp(-(time - 270u)/tau4) : 0.6 + 0.1*exp(-(time - 350u)/tau1)
.ends readout
