.subckt comparator inp inn strobe strobe_n rst_n q vdda vddd vss

* local strobe phases, strobe_n is not needed
xmsa_n early_n strobe vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ small load on strobe
xmsa_p early_n strobe vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 $ small load on strobe
xmsb_n early early_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ delay stage
xmsb_p early early_n vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 $ delay stage
xmsc_n late_n early vss vss sg13_hv_nmos w=0.3u l=3u ng=1 $ weak pull-down delays the tail by about 1 ns
xmsc_p late_n early vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 $ fast release of the tail at reset
xmsd_n clock late_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ drives tail and precharge gates
xmsd_p clock late_n vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1 $ drives tail and precharge gates

* The inputs are sampled onto local capacitors. The switches open as the strobe rises,
* about 1 ns before the tail turns on, and close only after the tail is off again. The
* channel charge of the input pair then comes from and returns to the capacitors, so
* the shift follower and the threshold lines see little kickback.
xmen_pa track_x strobe vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 $ nor of strobe and clock, series pull-up
xmen_pb track clock track_x vdda sg13_hv_pmos w=2u l=0.45u ng=1 $ nor of strobe and clock, series pull-up
xmen_na track strobe vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ strong, opens the switches early in the edge
xmen_nb track clock vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ holds the switches open until the tail is off
xmen_n track_n track vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ complement for the pMOS switches
xmen_p track_n track vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 $ complement for the pMOS switches
xmtp_n gp track inp vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum, for little charge injection
xmtp_p gp track_n inp vdda sg13_hv_pmos w=0.3u l=0.45u ng=1 $ minimum, for little charge injection
xmtn_n gn track inn vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum, for little charge injection
xmtn_p gn track_n inn vdda sg13_hv_pmos w=0.3u l=0.45u ng=1 $ minimum, for little charge injection
xcsp gp vss cap_cmim w=10u l=10u $ 150 fF holds the kickback to a common-mode step
xcsn gn vss cap_cmim w=10u l=10u $ 150 fF holds the kickback to a common-mode step

* strongarm latch, reset while strobe is low
xmt tail clock vss vss sg13_hv_nmos w=1u l=1u ng=1 $ limits the tail current, which lowers the pair overdrive and the kickback
xmip dp gp tail vss sg13_hv_nmos w=40u l=1u ng=8 $ 40 um2 for 1.1 mV sigma each, wide for gain in the integration
xmin dn gn tail vss sg13_hv_nmos w=40u l=1u ng=8 $ 40 um2 for 1.1 mV sigma each, wide for gain in the integration
xmnp xp xn dp vss sg13_hv_nmos w=8u l=1u ng=2 $ regeneration, 8 um2 for matching
xmnn xn xp dn vss sg13_hv_nmos w=8u l=1u ng=2 $ regeneration, 8 um2 for matching
xmpp xp xn vdda vdda sg13_hv_pmos w=8u l=1u ng=2 $ regeneration, 8 um2 for matching
xmpn xn xp vdda vdda sg13_hv_pmos w=8u l=1u ng=2 $ regeneration, 8 um2 for matching
xmrxp xp clock vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 $ precharge within the reset phase
xmrxn xn clock vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 $ precharge within the reset phase
xmrdp dp clock vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 $ precharge within the reset phase
xmrdn dn clock vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 $ precharge within the reset phase

* Both latch nodes dip together before they split, so the inverters trip low
* to keep that dip from reaching the set-reset latch.
xmup_n up xp vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ strong pull-down, threshold near 1 v
xmup_p up xp vdda vdda sg13_hv_pmos w=0.6u l=1u ng=1 $ weak pull-up, threshold near 1 v
xmdown_n down xn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ strong pull-down, threshold near 1 v
xmdown_p down xn vdda vdda sg13_hv_pmos w=0.6u l=1u ng=1 $ weak pull-up, threshold near 1 v

* shift to vddd by pull-downs into the set-reset latch
xmset q_n up set vss sg13_hv_nmos w=1u l=0.45u ng=1 $ overpowers the weak nand pull-up
xmsetr set rst_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ blocks set while reset is asserted
xmclear held down vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ overpowers the weak inverter pull-up

* set-reset latch at vddd, cleared by rst_n
xmnand_pa q_n held vddd vddd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ weak, loses to the set pull-down
xmnand_pb q_n rst_n vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ reset pull-up
xmnand_na q_n held stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
xmnand_nb stack rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
xminv_p held q_n vddd vddd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ weak, loses to the clear pull-down
xminv_n held q_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum

* output buffer
xmout_p q q_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the register input
xmout_n q q_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the register input

* estimated wires inside the cell
xcw_early_n early_n vss cparasitic c=1f $ to the next inverter
xcw_early early vss cparasitic c=1f $ to the delay inverter and the switch nor
xcw_late_n late_n vss cparasitic c=1f $ to the clock driver
xcw_clock clock vss cparasitic c=3f $ across the latch to the tail and four precharge gates
xcw_track track vss cparasitic c=3f $ to the four sampling switches
xcw_track_n track_n vss cparasitic c=3f $ to the four sampling switches
xcw_xp xp vss cparasitic c=2f $ latch node, as xn
xcw_xn xn vss cparasitic c=2f $ latch node, as xp
xcw_dp dp vss cparasitic c=1f $ pair drain, as dn
xcw_dn dn vss cparasitic c=1f $ pair drain, as dp
xcw_up up vss cparasitic c=1f $ to the set pull-down
xcw_down down vss cparasitic c=1f $ to the clear pull-down
xcwq q vss cparasitic c=5f $ to the register input
.ends comparator
