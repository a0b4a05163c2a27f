* ------------------------------------------------------------------------------
* cap_array.spice    Binary bank of cap_cmim units and trim pad
* ------------------------------------------------------------------------------

.subckt cap_array outp outn xp0 xp1 xp2 xp3 xp4 xp5 xn0 xn1 xn2 xn3 xn4 xn5 vss

* Unit cell 2.9 um square, 13.1 fF. Each cell is its own instance so that
* every unit draws its own mismatch.

* Bit 0, 1 unit
XCp0_0   outp  xp0  cap_cmim  w=2.9u  l=2.9u
XCn0_0   outn  xn0  cap_cmim  w=2.9u  l=2.9u

* Bit 1, 2 units
XCp1_0   outp  xp1  cap_cmim  w=2.9u  l=2.9u
XCp1_1   outp  xp1  cap_cmim  w=2.9u  l=2.9u
XCn1_0   outn  xn1  cap_cmim  w=2.9u  l=2.9u
XCn1_1   outn  xn1  cap_cmim  w=2.9u  l=2.9u

* Bit 2, 4 units
XCp2_0   outp  xp2  cap_cmim  w=2.9u  l=2.9u
XCp2_1   outp  xp2  cap_cmim  w=2.9u  l=2.9u
XCp2_2   outp  xp2  cap_cmim  w=2.9u  l=2.9u
XCp2_3   outp  xp2  cap_cmim  w=2.9u  l=2.9u
XCn2_0   outn  xn2  cap_cmim  w=2.9u  l=2.9u
XCn2_1   outn  xn2  cap_cmim  w=2.9u  l=2.9u
XCn2_2   outn  xn2  cap_cmim  w=2.9u  l=2.9u
XCn2_3   outn  xn2  cap_cmim  w=2.9u  l=2.9u

* Bit 3, 8 units
XCp3_0   outp  xp3  cap_cmim  w=2.9u  l=2.9u
XCp3_1   outp  xp3  cap_cmim  w=2.9u  l=2.9u
XCp3_2   outp  xp3  cap_cmim  w=2.9u  l=2.9u
XCp3_3   outp  xp3  cap_cmim  w=2.9u  l=2.9u
XCp3_4   outp  xp3  cap_cmim  w=2.9u  l=2.9u
XCp3_5   outp  xp3  cap_cmim  w=2.9u  l=2.9u
XCp3_6   outp  xp3  cap_cmim  w=2.9u  l=2.9u
XCp3_7   outp  xp3  cap_cmim  w=2.9u  l=2.9u
XCn3_0   outn  xn3  cap_cmim  w=2.9u  l=2.9u
XCn3_1   outn  xn3  cap_cmim  w=2.9u  l=2.9u
XCn3_2   outn  xn3  cap_cmim  w=2.9u  l=2.9u
XCn3_3   outn  xn3  cap_cmim  w=2.9u  l=2.9u
XCn3_4   outn  xn3  cap_cmim  w=2.9u  l=2.9u
XCn3_5   outn  xn3  cap_cmim  w=2.9u  l=2.9u
XCn3_6   outn  xn3  cap_cmim  w=2.9u  l=2.9u
XCn3_7   outn  xn3  cap_cmim  w=2.9u  l=2.9u

* Bit 4, 16 units
XCp4_0   outp  xp4  cap_cmim  w=2.9u  l=2.9u
XCp4_1   outp  xp4  cap_cmim  w=2.9u  l=2.9u
XCp4_2   outp  xp4  cap_cmim  w=2.9u  l=2.9u
XCp4_3   outp  xp4  cap_cmim  w=2.9u  l=2.9u
XCp4_4   outp  xp4  cap_cmim  w=2.9u  l=2.9u
XCp4_5   outp  xp4  cap_cmim  w=2.9u  l=2.9u
XCp4_6   outp  xp4  cap_cmim  w=2.9u  l=2.9u
XCp4_7   outp  xp4  cap_cmim  w=2.9u  l=2.9u
XCp4_8   outp  xp4  cap_cmim  w=2.9u  l=2.9u
XCp4_9   outp  xp4  cap_cmim  w=2.9u  l=2.9u
XCp4_10  outp  xp4  cap_cmim  w=2.9u  l=2.9u
XCp4_11  outp  xp4  cap_cmim  w=2.9u  l=2.9u
XCp4_12  outp  xp4  cap_cmim  w=2.9u  l=2.9u
XCp4_13  outp  xp4  cap_cmim  w=2.9u  l=2.9u
XCp4_14  outp  xp4  cap_cmim  w=2.9u  l=2.9u
XCp4_15  outp  xp4  cap_cmim  w=2.9u  l=2.9u
XCn4_0   outn  xn4  cap_cmim  w=2.9u  l=2.9u
XCn4_1   outn  xn4  cap_cmim  w=2.9u  l=2.9u
XCn4_2   outn  xn4  cap_cmim  w=2.9u  l=2.9u
XCn4_3   outn  xn4  cap_cmim  w=2.9u  l=2.9u
XCn4_4   outn  xn4  cap_cmim  w=2.9u  l=2.9u
XCn4_5   outn  xn4  cap_cmim  w=2.9u  l=2.9u
XCn4_6   outn  xn4  cap_cmim  w=2.9u  l=2.9u
XCn4_7   outn  xn4  cap_cmim  w=2.9u  l=2.9u
XCn4_8   outn  xn4  cap_cmim  w=2.9u  l=2.9u
XCn4_9   outn  xn4  cap_cmim  w=2.9u  l=2.9u
XCn4_10  outn  xn4  cap_cmim  w=2.9u  l=2.9u
XCn4_11  outn  xn4  cap_cmim  w=2.9u  l=2.9u
XCn4_12  outn  xn4  cap_cmim  w=2.9u  l=2.9u
XCn4_13  outn  xn4  cap_cmim  w=2.9u  l=2.9u
XCn4_14  outn  xn4  cap_cmim  w=2.9u  l=2.9u
XCn4_15  outn  xn4  cap_cmim  w=2.9u  l=2.9u

* Bit 5, 32 units
XCp5_0   outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_1   outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_2   outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_3   outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_4   outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_5   outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_6   outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_7   outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_8   outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_9   outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_10  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_11  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_12  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_13  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_14  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_15  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_16  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_17  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_18  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_19  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_20  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_21  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_22  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_23  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_24  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_25  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_26  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_27  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_28  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_29  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_30  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCp5_31  outp  xp5  cap_cmim  w=2.9u  l=2.9u
XCn5_0   outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_1   outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_2   outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_3   outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_4   outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_5   outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_6   outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_7   outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_8   outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_9   outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_10  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_11  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_12  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_13  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_14  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_15  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_16  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_17  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_18  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_19  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_20  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_21  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_22  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_23  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_24  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_25  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_26  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_27  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_28  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_29  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_30  outn  xn5  cap_cmim  w=2.9u  l=2.9u
XCn5_31  outn  xn5  cap_cmim  w=2.9u  l=2.9u

* Dummy cell of the 8 x 8 array, both plates on vss
XCpD     vss   vss   cap_cmim  w=2.9u  l=2.9u
XCnD     vss   vss   cap_cmim  w=2.9u  l=2.9u

* Trim pad, 20.6 fF a side, set from the extracted core
* It centres the band between code 0 at fast and code 63 at slow. It was
* 25.3 fF (4.05 um) before amp_detect, whose 4.7 fF a side (code 32 at typ,
* from the tank's shift of 0.244 % with and without it) is taken out here
* so that the band stays where it was.
XTP      outp  vss  cap_cmim  w=3.65u  l=3.65u
XTN      outn  vss  cap_cmim  w=3.65u  l=3.65u
.ends cap_array
