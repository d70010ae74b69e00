"""licpoly measurement and trim code"""
