* Bump-and-line load
* Outside the IP, so plain elements model the pad, the bump and the line.
.subckt bump_line_load pad vss
cpad pad vss 0.15p
rline pad line 10
cline line vss 0.35p
.ends bump_line_load
