* ----------------------------------------------------------------------------
* band_codes.inc   tail codes that calibration ends on
* ----------------------------------------------------------------------------
* Written by tools/band_codes.py (make band-codes). Bands 0 and 7 take the
* code of the cal bench at the same corner, bands 1 to 6 that of the FSM on
* the model with the corner's parameter set and no offset, at vtune 0.7 V.
* A corner is found by its supply, temperature and cap_cpara.
*
* corner        vdd   temp    cap   b0  b1  b2  b3  b4  b5  b6  b7
* tt           1.50     27   1.00   20  23  24  25  23  24  23  22
* slow         1.43    -40   1.10   30  33  35  36  35  36  35  38
* fast         1.57    105   0.90   14  20  21  22  21  21  20  12
* slow_hot     1.43    105   1.10   47  61  63  63  63  63  63  58
* fast_cold    1.57    -40   0.90   4   9   11  11  10  11  11  2

compose band_code_vdd   values 1.50 1.43 1.57 1.43 1.57
compose band_code_temp  values 27 (-40) 105 105 (-40)
compose band_code_cap   values 1.00 1.10 0.90 1.10 0.90
compose band_code_table values 20 23 24 25 23 24 23 22 30 33 35 36 35 36 35 38 14 20 21 22 21 21 20 12 47 61 63 63 63 63 63 58 4 9 11 11 10 11 11 2
let band_code_corners = 5
