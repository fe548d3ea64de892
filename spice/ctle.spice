* ------------------------------------------------------------------------------
* ctle.spice  Two cascaded CTLE stages
* ------------------------------------------------------------------------------

.subckt ctle in_p in_n out_p out_n ibias1 ibias2 en vdd vss

xstage1 in_p in_n mid_p mid_n ibias1 en vdd vss ctle_stage

* stage 1 to stage 2 route, wire estimate
cwire_p mid_p vss 10f
cwire_n mid_n vss 10f

xstage2 mid_p mid_n out_p out_n ibias2 en vdd vss ctle_stage

.ends ctle
