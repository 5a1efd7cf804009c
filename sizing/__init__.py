"""Sizing of sg13_lv devices by EKV inversion factor."""
