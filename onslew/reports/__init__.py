"""reports"""


