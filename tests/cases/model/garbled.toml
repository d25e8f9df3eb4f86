# Deliberately broken file: an unterminated table header
corner = "garbled"
[nominal
bitline_v = 0.2
