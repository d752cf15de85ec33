# Divider: end-of-cycle pulse raised before the extra period

The first version of the 2/3 cell raised its end-of-cycle output (e) in the input period right after it sampled modin, and spent the extra input period of a divide-by-3 after that. Counts were right at every fixed modulus from 8 to 31. When the modulus was stepped 24, 23, 25 at the output edge, a behavioural model of the chain (a scratch Python script, not kept) gave intervals of 21, 24 and 27.

The cause is the overlap of the extra periods. The last cell's extra input period (8 clock periods) contained the reads and extra periods of the cells below it, so each output interval was built from the bits of two successive moduli.

The cell now spends its extra period first and raises e only in the last input period before its output rises. The cells then read their bits from the last cell to the first without overlap, and every bit of one interval comes from the value registered at the edge that opens it. The same model then gave 23, 25, 24 repeating, and 16, 15 repeating for 15-16, with the modulus changed one to three clock periods after the edge. The transistor chain was built from the corrected cell only.
