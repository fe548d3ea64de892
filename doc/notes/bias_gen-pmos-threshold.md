# bias_gen: series output switches starved by the PMOS threshold

The first bias_gen turned its four switched outputs off with a PMOS switch in series with each output cascode. In a scratch ngspice run at tt (with the kit's sky130.lib.spice) the switch dropped 0.26 V at 20 uA and the shared cascode gate sat at 0.23 V. The cause is the pfet_01v8 threshold, which is close to 1 V in this PDK (a W=8 um, L=1 um mirror device needs 1.27 V of Vsg at 20 uA). A switch whose source sits near 1.1 V is barely on at tt and would cut off at the slow corners.

The switched outputs now have their own PMOS reference branch. When en is low its NMOS sink is opened and its mirror gate is pulled to vdd, and a small NMOS holds each switched output at vss. The clock outputs keep a separate reference branch that no enable touches. The PMOS mirrors and cascodes were widened to W=16 um to lower their Vsg.
