# SDC_FILE is unset in this step
read_sdc $::env(SEQUENCER_SDC)
