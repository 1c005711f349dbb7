"""Transmitter lane model"""
