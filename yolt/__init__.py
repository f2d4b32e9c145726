"""YOLT: NULL Convention Logic threshold gates with hysteresis for SKY130 at 0.5 V."""
