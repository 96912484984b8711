"""Liberty reading and writing"""
