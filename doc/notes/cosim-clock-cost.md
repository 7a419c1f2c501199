# A 10 MHz logic clock tripled the transient's time

With tanlix_ctrl in d_cosim and a 10 MHz clock, the tran bench at tt took
43 to 48 s a run instead of 15 s. Every clock edge crosses the adc_bridge
and makes the analog solver cut its step, and 40 us hold 800 edges.

Fix: the benches clock the logic at 2 MHz (21 s a run), and the 50 MHz that
the flow times is run once outside CI as a gain change at ss_cold with VDDD
at 1.62 V (make crossings), where the overlap is shortest.
