kind = "models"
kit = [unclosed
