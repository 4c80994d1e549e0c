"""Behavioural model of the Saffron delta-sigma loop."""
