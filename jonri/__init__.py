"""JONRI integrator slice: measurement and support code."""
