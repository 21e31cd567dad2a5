"""tempbridge: design scripts, reference loop and measurements of the incremental delta-sigma ADC."""
