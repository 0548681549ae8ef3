.subckt bias iref nb_tia nb_cml nb_ota vdd vss

* REFERENCE
Nref iref iref vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsrc pb iref vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npb pb pb vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07

* OUTPUT DIODES
Npt nb_tia pb vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nnt nb_tia nb_tia vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npc nb_cml pb vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nnc nb_cml nb_cml vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npo nb_ota pb vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nno nb_ota nb_ota vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07

Cw1 pb 0 {cwire*cfactor}
Cw2 nb_tia 0 {cwire*cfactor}
Cw3 nb_cml 0 {cwire*cfactor}
Cw4 nb_ota 0 {cwire*cfactor}
.ends bias
