"""Pukra sizes the read path of a dual-rail SRAM."""
