"""Output error and noise model of Kresta-idle"""
