"""HUBRIS: sizing and layout of analog blocks on sky130A."""
