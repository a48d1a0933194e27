cell CNOKEEP celement keeper off
