* BOARD REFERENCES
* VREF and VRSTM come from a reference on the board with 1 kohm of output resistance,
* decoupled by 1 nF at the pad, then 1 ohm of bond wire and 1 pF of pad capacitance.
* The board reference is settled before the macro wakes, so the decoupling starts charged.
* With 100 nF the 100 us time constant outlived every run whose operating point fell back
* to a transient one, and the memory reset to 0.4 V.
Vref vref_src 0 {vdd - 0.9}
Rref vref_src vref_board 1k
Cref_board vref_board 0 1n
Rref_pad vref_board vref 1
Cref vref 0 1p
Vrstm vrstm_src 0 1.6
Rrstm vrstm_src vrstm_board 1k
Crstm_board vrstm_board 0 1n
Rrstm_pad vrstm_board vrstm 1
Crstm vrstm 0 1p
.ic v(vref_board)={vdd - 0.9} v(vrstm_board)=1.6
