* ----------------------------------------------------------------------------
* band_codes.inc   tail codes that calibration ends on
* ----------------------------------------------------------------------------
* Written by tools/band_codes.py (make band-codes). Bands 0 and 7 take the
* code of the cal bench at the same corner, bands 1 to 6 that of the FSM on
* the model with the corner's parameter set and no offset, at vtune 0.7 V.
* A corner is found by its supply, temperature and cap_cpara.
*
* corner        vdd   temp    cap   b0  b1  b2  b3  b4  b5  b6  b7
* tt           1.50     27   1.00   21  23  24  25  23  23  23  21
* slow         1.43    -40   1.10   32  34  35  36  34  35  35  36
* fast         1.57    105   0.90   14  20  21  21  20  20  20  11
* slow_hot     1.43    105   1.10   48  61  63  63  63  63  63  56
* fast_cold    1.57    -40   0.90   4   9   10  11  10  10  10  1

compose band_code_vdd   values 1.50 1.43 1.57 1.43 1.57
compose band_code_temp  values 27 (-40) 105 105 (-40)
compose band_code_cap   values 1.00 1.10 0.90 1.10 0.90
compose band_code_table values 21 23 24 25 23 23 23 21 32 34 35 36 34 35 35 36 14 20 21 21 20 20 20 11 48 61 63 63 63 63 63 56 4 9 10 11 10 10 10 1
let band_code_corners = 5
