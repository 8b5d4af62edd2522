"""Behavioural model of the Coutrim modulator."""
