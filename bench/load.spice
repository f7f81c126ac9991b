* Bump-and-line load
* Outside the IP, so plain elements model the pad, the bump and the line.
.subckt bump_line_load pad vss
cpad pad vss 0.15p
rline pad line 10
cline line vss 0.35p
.ends bump_line_load

* Divider input as the ring's clock load
* Benches that time the ring alone leave the divider's counter out. Its input inverter stays,
* with the counter's clock net as one capacitor: 20 fF gives the same 20-80 % edges on that net
* as the twelve clock gates of the divider (48.5 and 40.4 ps against 48.3 and 39.0 ps at tt).
.subckt div_input clk vdd vss
x1 ck0 clk vdd vss sg13g2_inv_2
xck0 ck0 vss cparasitic C=20f
.ends div_input
