Design notes
============

Each entry is a design failure met while building the circuit, with its cause and the fix.

Bias reference stuck near zero current at ss_n40C_1v62
-------------------------------------------------------

The first cut of the constant-gm reference settled at 2 uA instead of 13 uA at ss_n40C_1v62 (operating point of the core and bias alone, ``build/dev`` deck, schematic). Two faults added up:

- The PMOS mirror devices were 4/1 um. At ss and -40 C a pfet_01v8 of that size needs 1.45 V of gate drive for 20 uA, which leaves the K = 4 device in triode at a 1.62 V supply.
- The start-up device sat between vp and vn. Once on, it joined the PMOS diode and the NMOS diode into one stack across the supply, which is a stable state with both in weak inversion.

The PMOS devices are now 20/0.5 um (1.19 V at the same corner), and the start-up device pulls vp to vss, so it can only turn the PMOS side on. The reference now starts at all five corners in the operating point; the start-up bench checks it from a supply ramp.
