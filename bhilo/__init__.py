"""Compact SKY130 layout primitives and the blocks of the PLL tile."""
