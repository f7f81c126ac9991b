# Comparator drain reset switches raised the offset

A StrongARM with reset switches on all four internal nodes gave an offset sigma of 1.7 mV over 16 mismatch samples at tt, against 0.6 mV for its input pair alone. At the strobe the channel of the 64 um2 input devices forms while the tail rises, and the charge it draws pulls the pair's drains to -0.65 V. The nmos reset switches on those drains then conduct from ground, and their Vt mismatch (0.5 um by 0.13 um devices) sets the charge that each side gets back. The drain switches were removed, so the drains reset through the cross-coupled pmos to the grounded outputs, and the latch nmos were enlarged to 2 um by 0.5 um. The offset sigma is now 0.77 mV over 24 samples (kit mismatch models, fixed seed 7, pair 32 um by 2 um).
