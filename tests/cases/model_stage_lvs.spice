** the stage of model_stage.spice in the LVS form of make netlists (a test network, not a block)
.subckt lna RFIN RFOUT IBIAS VDD VSS
*.PININFO RFIN:I RFOUT:O IBIAS:I VDD:B VSS:B
CCin RFIN g cap_cmim w=40e-6 l=40e-6 m=1
MM1 d g s VSS sg13_lv_nmos w=100u l=0.13u ng=20 m=1
LLs s VSS VSS inductor w=12e-6 s=2e-6 d=100e-6 nr_r=1 m=1
RRfb d g expr_eng( ( 70.0e-6 / 2e-6 + 260.0 * ( (0 + 1)* 4e-6 + ( 1.081*( 2e-6 + 6.0e-9 ) + 0.18e-6 )*0 ) / ( 2e-6 + 6.0e-9 )
+ ) / 1 ) $SUB=VSS $[rppd] w=2e-6 l=4e-6 b=0 m=1
RRL VDD d expr_eng( ( 70.0e-6 / 2e-6 + 260.0 * ( (0 + 1)* 1.5e-6 + ( 1.081*( 2e-6 + 6.0e-9 ) + 0.18e-6 )*0 ) / ( 2e-6 + 6.0e-9 )
+ ) / 1 ) $SUB=VSS $[rppd] w=2e-6 l=1.5e-6 b=0 m=1
CCout d RFOUT cap_cmim w=40e-6 l=40e-6 m=1
RRbias IBIAS VSS expr_eng( ( 70.0e-6 / 1e-6 + 260.0 * ( (0 + 1)* 20e-6 + ( 1.081*( 1e-6 + 6.0e-9 ) + 0.18e-6 )*0 ) / ( 1e-6 +
+ 6.0e-9 ) ) / 1 ) $SUB=VSS $[rppd] w=1e-6 l=20e-6 b=0 m=1
.ends
