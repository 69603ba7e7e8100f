"""Latch and flop metastability"""
