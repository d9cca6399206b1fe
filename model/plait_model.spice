* PLAIT model macro: the common-gate element and the follower, parameters from the run folder

.subckt plait_model VDD VSS RFIN RFOUT IREF TRIM2 TRIM1 TRIM0
ncg RFIN OUTS VDD plait_cg_model
nfollower OUTS RFOUT VDD plait_follower_model
.ends
