* ----------------------------------------------------------------------------
* lisvo_top.spice   LISVO macro with its calibration logic
* ----------------------------------------------------------------------------

.include lisvo_analog.spice
.include cal_logic.spice

.subckt lisvo_top vcc gnd vddl iref vtune thn thp band0 band1 band2
+ clk rst_n en done code0 code1 code2 code3 code4 code5 outp outn

xana     vcc  gnd  vddl  iref  vtune  thn  thp  band0  band1  band2
+        code0  code1  code2  code3  code4  code5  cmp  outp  outn
+                                                              lisvo_analog

xlogic   clk  rst_n  en  cmp  code0  code1  code2  code3  code4  code5  done
+        vddl  gnd                                              cal_logic

.ends lisvo_top
