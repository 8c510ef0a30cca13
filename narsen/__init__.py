"""Narsen measurement, trim and model code"""
