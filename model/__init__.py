"""culfuse trip model"""
