"""pipeline"""


