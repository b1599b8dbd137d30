"""Behavioural model of the converter, built from block simulations at one corner."""
