* FRONT END
* As wired in the lane from the pad to the postamp. The dcseeds decks add no trace and no slicers:
* the trace is transparent at the loop's frequencies, and the slicers' gates moved the postamp
* output by under 1 uV.
Vlane vdd 0 {vdd}
Iref 0 iref dc 20e-6
Cpad in 0 {150e-15*cfactor}
Cw1 in 0 {cwire*cfactor}
Xbias iref nb_tia nb_cml nb_ota vdd 0 bias
Xtia in tout nb_tia vdd 0 tia_rgc
Xrep ref nb_tia vdd 0 tia_replica
Vsink in sinkd 0
Xdc tout ref fast mid preset sinkd nb_ota vdd 0 dc_loop
Xs2d tout ref mute s2p s2n nb_cml vdd 0 s2d
Xpa s2p s2n pop pon nb_cml vdd 0 postamp
