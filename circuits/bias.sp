.subckt bias iref nb_tia nb_cml nb_ota vdd vss

* REFERENCE
Nref iref iref vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsrc pb iref vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npb pb pb vdd vdd pmos_lvt nfin=9 adej=6.561e-15 asej=6.561e-15 pdej=4.86e-07 psej=4.86e-07

* CML REFERENCE
* The source resistor makes this current go about as 1/R, so the gm*R of every CML stage
* on nb_cml holds over the resistor spread.
* The 11-fin mirror keeps Npc saturated at ss with resistors low, where nb_cml carries 22 uA.
* Its lower diode voltage raised the mirrored current by 1 to 2%, which the larger Rcs takes back.
Ncs pc iref ncs vss nmos_lvt nfin=32 adej=2.333e-14 asej=2.333e-14 pdej=1.728e-06 psej=1.728e-06
Rcs ncs vss {9200*rfactor} $ same nb_cml current as with 8-fin mirrors
Npcd pc pc vdd vdd pmos_lvt nfin=11 adej=8.019e-15 asej=8.019e-15 pdej=5.94e-07 psej=5.94e-07 $ matches Npc

* OUTPUT DIODES
* The PMOS mirrors are wide for headroom at ss. Npb has one fin more than its outputs,
* which keeps nb_tia and nb_ota at the typical current they had with 2-fin mirrors.
Npt nb_tia pb vdd vdd pmos_lvt nfin=8 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nnt nb_tia nb_tia vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npc nb_cml pc vdd vdd pmos_lvt nfin=11 adej=8.019e-15 asej=8.019e-15 pdej=5.94e-07 psej=5.94e-07 $ 50 mV at ss, resistors low
Nnc nb_cml nb_cml vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npo nb_ota pb vdd vdd pmos_lvt nfin=8 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nno nb_ota nb_ota vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07

Cw1 pb 0 {cwire*cfactor}
Cw2 nb_tia 0 {cwire*cfactor}
Cw3 nb_cml 0 {cwire*cfactor}
Cw4 nb_ota 0 {cwire*cfactor}
Cw5 pc 0 {cwire*cfactor}
Cw6 ncs 0 {cwire*cfactor}
.ends bias
