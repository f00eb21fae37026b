* ESTIMATED PLATE AND WIRE LOADS OF THE MIXER AND TIAS
* These are written to ground, and reach into the cells by their instance paths (xmixer.rfp), which
* ngspice resolves after it flattens the subcircuits. The front end and the model's mixer run include them.

* LNA TO MIXER
* about 150 um of 1 um met3 from the LNA pins to the C_AC top plates: 12.37 aF/um2 area and
* 2 x 40.99 aF/um edge of the Magic tech file (nominal), 0.094 fF/um, 14 fF
cwire_mixp mixp 0 14f
cwire_mixn mixn 0 14f

* MIM BOTTOM PLATES
* Each array's met3 plate is its units at 0.84 um spacing with a 0.14 um surround, at 12.37 aF/um2
* and 40.99 aF/um. The top plates lie over their own bottom plates and carry no estimate.
* C_AC, 2 x 11 units of 30 um: 338.7 x 61.1 um, 256.1 + 32.8 fF, plus 90 um of wire along the
* switch row, 9 fF
* Each m3_1 unit carries an m3_2 unit in the same footprint. Its met5 top plate is tied to the met3 plate
* on the switch side, and the met4 between them is the LNA side, shielded from the substrate by the met3.
cplate_cacp xmixer.rfp 0 298f
cplate_cacn xmixer.rfn 0 298f
* C_NP, 23 units in a 2 x 12 array: 369 x 61.1 um, 267.6 + 35.2 fF, on the negative node of each pair
cplate_cnpi xmixer.bb_in 0 303f
cplate_cnpq xmixer.bb_qn 0 303f
* second pole, 1 x 3 units: 92.0 x 30.3 um, 34.4 + 10.0 fF, on the negative TIA input
cplate_c2i tin 0 44f
cplate_c2q tqn 0 44f
* leads across R_C, one 21 um square each: 5.5 + 3.4 fF, on the N-path nodes
cplate_leadqn xmixer.bb_qn 0 9f
cplate_leadqp xmixer.bb_qp 0 9f
cplate_leadip xmixer.bb_ip 0 9f
cplate_leadin xmixer.bb_in 0 9f
* TIA C_F, 4 um square: 0.2 + 0.7 fF, on the inputs
cplate_cfi tip 0 0.9f
cplate_cfin tin 0 0.9f
cplate_cfqp tqp 0 0.9f
cplate_cfqn tqn 0 0.9f
* TIA Miller capacitors, 10 um square: 1.3 + 1.7 fF, on the first-stage outputs
cplate_ccip xtiai.x1p 0 3f
cplate_ccin xtiai.x1n 0 3f
cplate_ccqp xtiaq.x1p 0 3f
cplate_ccqn xtiaq.x1n 0 3f
