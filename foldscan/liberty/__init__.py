"""Liberty"""
