* Calibration controller: elvore_cal in Icarus through d_cosim, outputs buffered on VDDC
.subckt ctrl CLK RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 CAL READY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 VDDC VSS

* Levels into the logic
ain [CLK RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7] [dclk drst_n dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7] ctrl_in
.model ctrl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* The controller; inputs and outputs follow the module's port order, q[0] first
acal [dclk drst_n dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7] [dcal dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 dtrim6 dtrim7 dtrim8 dtrim9 dtrim10 dtrim11 dtrim12 dtrim13 dtrim14 dtrim15 dtrim16 dtrim17 dtrim18 dtrim19 dtrim20 dtrim21 dtrim22 dtrim23 dtrim24 dtrim25 dtrim26 dtrim27 dtrim28 dtrim29 dtrim30 dtrim31 dtrim32 dtrim33 dtrim34 dtrim35 dtrim36 dtrim37 dtrim38 dtrim39 dready] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/elvore_cal.vvp"] delay=100p

* Back to levels; the kit buffers give the real edges and drive
aout [dcal dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 dtrim6 dtrim7 dtrim8 dtrim9 dtrim10 dtrim11 dtrim12 dtrim13 dtrim14 dtrim15 dtrim16 dtrim17 dtrim18 dtrim19 dtrim20 dtrim21 dtrim22 dtrim23 dtrim24 dtrim25 dtrim26 dtrim27 dtrim28 dtrim29 dtrim30 dtrim31 dtrim32 dtrim33 dtrim34 dtrim35 dtrim36 dtrim37 dtrim38 dtrim39 dready] [acal_a atrim0 atrim1 atrim2 atrim3 atrim4 atrim5 atrim6 atrim7 atrim8 atrim9 atrim10 atrim11 atrim12 atrim13 atrim14 atrim15 atrim16 atrim17 atrim18 atrim19 atrim20 atrim21 atrim22 atrim23 atrim24 atrim25 atrim26 atrim27 atrim28 atrim29 atrim30 atrim31 atrim32 atrim33 atrim34 atrim35 atrim36 atrim37 atrim38 atrim39 aready] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p input_load=1f

* Output buffers
xbcal acal_a VSS VSS VDDC VDDC CAL sky130_fd_sc_hd__buf_2
xbready aready VSS VSS VDDC VDDC READY sky130_fd_sc_hd__buf_2
xbtrim0 atrim0 VSS VSS VDDC VDDC TRIM0 sky130_fd_sc_hd__buf_2
xbtrim1 atrim1 VSS VSS VDDC VDDC TRIM1 sky130_fd_sc_hd__buf_2
xbtrim2 atrim2 VSS VSS VDDC VDDC TRIM2 sky130_fd_sc_hd__buf_2
xbtrim3 atrim3 VSS VSS VDDC VDDC TRIM3 sky130_fd_sc_hd__buf_2
xbtrim4 atrim4 VSS VSS VDDC VDDC TRIM4 sky130_fd_sc_hd__buf_2
xbtrim5 atrim5 VSS VSS VDDC VDDC TRIM5 sky130_fd_sc_hd__buf_2
xbtrim6 atrim6 VSS VSS VDDC VDDC TRIM6 sky130_fd_sc_hd__buf_2
xbtrim7 atrim7 VSS VSS VDDC VDDC TRIM7 sky130_fd_sc_hd__buf_2
xbtrim8 atrim8 VSS VSS VDDC VDDC TRIM8 sky130_fd_sc_hd__buf_2
xbtrim9 atrim9 VSS VSS VDDC VDDC TRIM9 sky130_fd_sc_hd__buf_2
xbtrim10 atrim10 VSS VSS VDDC VDDC TRIM10 sky130_fd_sc_hd__buf_2
xbtrim11 atrim11 VSS VSS VDDC VDDC TRIM11 sky130_fd_sc_hd__buf_2
xbtrim12 atrim12 VSS VSS VDDC VDDC TRIM12 sky130_fd_sc_hd__buf_2
xbtrim13 atrim13 VSS VSS VDDC VDDC TRIM13 sky130_fd_sc_hd__buf_2
xbtrim14 atrim14 VSS VSS VDDC VDDC TRIM14 sky130_fd_sc_hd__buf_2
xbtrim15 atrim15 VSS VSS VDDC VDDC TRIM15 sky130_fd_sc_hd__buf_2
xbtrim16 atrim16 VSS VSS VDDC VDDC TRIM16 sky130_fd_sc_hd__buf_2
xbtrim17 atrim17 VSS VSS VDDC VDDC TRIM17 sky130_fd_sc_hd__buf_2
xbtrim18 atrim18 VSS VSS VDDC VDDC TRIM18 sky130_fd_sc_hd__buf_2
xbtrim19 atrim19 VSS VSS VDDC VDDC TRIM19 sky130_fd_sc_hd__buf_2
xbtrim20 atrim20 VSS VSS VDDC VDDC TRIM20 sky130_fd_sc_hd__buf_2
xbtrim21 atrim21 VSS VSS VDDC VDDC TRIM21 sky130_fd_sc_hd__buf_2
xbtrim22 atrim22 VSS VSS VDDC VDDC TRIM22 sky130_fd_sc_hd__buf_2
xbtrim23 atrim23 VSS VSS VDDC VDDC TRIM23 sky130_fd_sc_hd__buf_2
xbtrim24 atrim24 VSS VSS VDDC VDDC TRIM24 sky130_fd_sc_hd__buf_2
xbtrim25 atrim25 VSS VSS VDDC VDDC TRIM25 sky130_fd_sc_hd__buf_2
xbtrim26 atrim26 VSS VSS VDDC VDDC TRIM26 sky130_fd_sc_hd__buf_2
xbtrim27 atrim27 VSS VSS VDDC VDDC TRIM27 sky130_fd_sc_hd__buf_2
xbtrim28 atrim28 VSS VSS VDDC VDDC TRIM28 sky130_fd_sc_hd__buf_2
xbtrim29 atrim29 VSS VSS VDDC VDDC TRIM29 sky130_fd_sc_hd__buf_2
xbtrim30 atrim30 VSS VSS VDDC VDDC TRIM30 sky130_fd_sc_hd__buf_2
xbtrim31 atrim31 VSS VSS VDDC VDDC TRIM31 sky130_fd_sc_hd__buf_2
xbtrim32 atrim32 VSS VSS VDDC VDDC TRIM32 sky130_fd_sc_hd__buf_2
xbtrim33 atrim33 VSS VSS VDDC VDDC TRIM33 sky130_fd_sc_hd__buf_2
xbtrim34 atrim34 VSS VSS VDDC VDDC TRIM34 sky130_fd_sc_hd__buf_2
xbtrim35 atrim35 VSS VSS VDDC VDDC TRIM35 sky130_fd_sc_hd__buf_2
xbtrim36 atrim36 VSS VSS VDDC VDDC TRIM36 sky130_fd_sc_hd__buf_2
xbtrim37 atrim37 VSS VSS VDDC VDDC TRIM37 sky130_fd_sc_hd__buf_2
xbtrim38 atrim38 VSS VSS VDDC VDDC TRIM38 sky130_fd_sc_hd__buf_2
xbtrim39 atrim39 VSS VSS VDDC VDDC TRIM39 sky130_fd_sc_hd__buf_2
.ends ctrl
