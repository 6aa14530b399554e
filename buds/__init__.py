"""Sizing and weak-cell test calibration of a 6T SRAM bitcell on SKY130."""
