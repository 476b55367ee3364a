* spin_matrix.spice
*******************************************************************************
* spin_matrix.spice    Thirty-two switches that spin the Hall plate
*******************************************************************************
* Control line en[8*role + contact] closes one role of one contact:
* role 0 bias in, 1 bias out, 2 sense_p, 3 sense_n.

.subckt spin_matrix c0 c1 c2 c3 c4 c5 c6 c7 bias sense_p sense_n
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 en_b8 en_b9 en_b10 en_b11 en_b12 en_b13 en_b14 en_b15
+ en_b16 en_b17 en_b18 en_b19 en_b20 en_b21 en_b22 en_b23 en_b24 en_b25 en_b26 en_b27 en_b28 en_b29 en_b30 en_b31
+ vdd vss

* bias in, low threshold for the 0.85 V contact
xbi0 bias c0 en0 en_b0 vdd vss tgate_bias
xbi1 bias c1 en1 en_b1 vdd vss tgate_bias
xbi2 bias c2 en2 en_b2 vdd vss tgate_bias
xbi3 bias c3 en3 en_b3 vdd vss tgate_bias
xbi4 bias c4 en4 en_b4 vdd vss tgate_bias
xbi5 bias c5 en5 en_b5 vdd vss tgate_bias
xbi6 bias c6 en6 en_b6 vdd vss tgate_bias
xbi7 bias c7 en7 en_b7 vdd vss tgate_bias

* bias out
xbo0 c0 vss en8 en_b8 vdd vss tgate
xbo1 c1 vss en9 en_b9 vdd vss tgate
xbo2 c2 vss en10 en_b10 vdd vss tgate
xbo3 c3 vss en11 en_b11 vdd vss tgate
xbo4 c4 vss en12 en_b12 vdd vss tgate
xbo5 c5 vss en13 en_b13 vdd vss tgate
xbo6 c6 vss en14 en_b14 vdd vss tgate
xbo7 c7 vss en15 en_b15 vdd vss tgate

* sense_p
xsp0 c0 sense_p en16 en_b16 vdd vss tgate_sense
xsp1 c1 sense_p en17 en_b17 vdd vss tgate_sense
xsp2 c2 sense_p en18 en_b18 vdd vss tgate_sense
xsp3 c3 sense_p en19 en_b19 vdd vss tgate_sense
xsp4 c4 sense_p en20 en_b20 vdd vss tgate_sense
xsp5 c5 sense_p en21 en_b21 vdd vss tgate_sense
xsp6 c6 sense_p en22 en_b22 vdd vss tgate_sense
xsp7 c7 sense_p en23 en_b23 vdd vss tgate_sense

* sense_n
xsn0 c0 sense_n en24 en_b24 vdd vss tgate_sense
xsn1 c1 sense_n en25 en_b25 vdd vss tgate_sense
xsn2 c2 sense_n en26 en_b26 vdd vss tgate_sense
xsn3 c3 sense_n en27 en_b27 vdd vss tgate_sense
xsn4 c4 sense_n en28 en_b28 vdd vss tgate_sense
xsn5 c5 sense_n en29 en_b29 vdd vss tgate_sense
xsn6 c6 sense_n en30 en_b30 vdd vss tgate_sense
xsn7 c7 sense_n en31 en_b31 vdd vss tgate_sense

* estimated wire loads
cw_bias   bias    vss 60f
cw_sensep sense_p vss 150f
cw_sensen sense_n vss 150f
.ends spin_matrix
