"""abbacap real-number model scripts"""
