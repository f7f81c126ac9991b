# Slow start of the constant-gm core

The start-up and step bench ramps the supply from zero. With a start-up pull-up of 0.15 um by 10 um and a kick device of 0.3 um by 1 um, the constant-gm core needed about 25 ns at the slow corner to reach its operating point, and the ring began to oscillate only at 20 ns. The pull-up was shortened to 4 um, the sense device widened to 2 um so it still holds the start node low in operation, and the kick device made 1 um by 0.5 um. The ring now runs within 6 ns of the supply ramp at every corner, and the start node settles below 20 mV, so the kick device is off in operation.
