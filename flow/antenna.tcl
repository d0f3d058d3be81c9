# antenna check of the routed sequencer
read_db $::env(RESULTS)/6_final.odb
check_antennas
