from .third import VALUE
