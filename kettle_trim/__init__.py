"""Kettle-Trim design scripts: sizing tables, measurements and the behavioural model."""
