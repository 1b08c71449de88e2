"""Hubiq filter IP: measurements, tester procedure and bench drivers."""
