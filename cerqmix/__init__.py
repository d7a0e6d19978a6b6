"""cerqmix measurement, trim search and model"""
