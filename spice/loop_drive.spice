* loop_drive.spice
*******************************************************************************
* loop_drive.spice    Gate drive of the plate-current loop
*******************************************************************************
* pump and fill swap the flying capacitor between two nodes, so each has its
* own driver, which turns off at once and on 10 ns late.

.subckt loop_drive pump fill hold preset tc_q0 tc_q1 tc_q2
+ gpump gpump_b gfill gfill_b gsample gsample_b gpreset gpreset_b
+ gtc0 gtc0_b gtc1 gtc1_b gtc2 gtc2_b vdd vss

xd_pump   pump   gpump   gpump_b     vdd vss driver
xd_fill   fill   gfill   gfill_b     vdd vss driver
xd_sample hold   gsample gsample_b   vdd vss driver
xd_preset preset gpreset gpreset_b   vdd vss driver

* The code bits change only at a cycle start and steer currents that flow
* at every code, so plain inverters drive them.
xi_tc0_b  tc_q0  gtc0_b              vdd vss inverter
xi_tc0    gtc0_b gtc0                vdd vss inverter
xi_tc1_b  tc_q1  gtc1_b              vdd vss inverter
xi_tc1    gtc1_b gtc1                vdd vss inverter
xi_tc2_b  tc_q2  gtc2_b              vdd vss inverter
xi_tc2    gtc2_b gtc2                vdd vss inverter
.ends loop_drive
