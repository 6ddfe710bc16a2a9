"""Bit-by-bit link model of one lane, fitted from block simulations at each corner."""
