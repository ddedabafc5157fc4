"""patap: choose the weight DAC of a four-tap UWB pulse former on SKY130 from drawn, signed-off area."""
__version__ = "0.1.0"
