* One kit stdcell input (sg13g2_inv_1 on VDD) on each DO pin of the macro: the load
* that the specification's read access names. Included by the macro-level decks.
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xl0 nl0 do0 vdd 0 sg13g2_inv_1
xl1 nl1 do1 vdd 0 sg13g2_inv_1
xl2 nl2 do2 vdd 0 sg13g2_inv_1
xl3 nl3 do3 vdd 0 sg13g2_inv_1
xl4 nl4 do4 vdd 0 sg13g2_inv_1
xl5 nl5 do5 vdd 0 sg13g2_inv_1
xl6 nl6 do6 vdd 0 sg13g2_inv_1
xl7 nl7 do7 vdd 0 sg13g2_inv_1
