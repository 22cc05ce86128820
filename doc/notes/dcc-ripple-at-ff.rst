Detector ripple above 0.1 mV at ff
==================================

The first dcc_det averaged each side through 200 kohm and 10 fF twice, 2 ns a pole. Behind
its clock driver with a 52 % input and the strobe idle (schematic), the 8 GHz ripple at each
comparator input was 80 uVpp at tt but 139 uVpp at ff, where res_scale and cap_scale shorten
both poles and vdd is highest.

The poles are now 2.5 ns each (250 kohm with 10 fF, then 125 kohm with 20 fF). The same run
gives 47 uVpp at tt and 92 uVpp at ff. The second capacitor was doubled rather than the
second resistor, because it also takes the charge that the 128-fin input pair kicks back at
each strobe. The slower of the loaded poles grew from about 5 ns to about 11 ns, which the
loop's settle time has to cover.
