# Sizing prediction missed the load transconductance

The first sizing characterised every device kind at a 10 um reference width and scaled by width. The load is drawn at about 1 um, which falls in another model bin, so tests/test_sizing.py at tt found gm_load 16% and gain 11% off the ngspice operating point. The load and the mirror devices are now characterised at 1 um, near their drawn widths, and the same test agrees within 4% on every quantity.
