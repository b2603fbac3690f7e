"""abbacap bench measurements"""
