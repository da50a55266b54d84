"""Jinpeak channel: measurement helpers and behavioural model."""
