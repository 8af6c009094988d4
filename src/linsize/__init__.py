"""Least-area sizing of analog blocks on SKY130."""

__version__ = "0.1.0"
