"""satreg, a 0.6 V series regulator for the logic supply of a passive UHF RFID tag."""
