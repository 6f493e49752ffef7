"""swaref: design scripts for the all-MOS nanopower voltage reference."""
