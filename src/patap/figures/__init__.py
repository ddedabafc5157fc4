"""Figures from numbers: INL/DNL, the numpy DAC model, Monte Carlo statistics. Pure numpy, no simulator."""
